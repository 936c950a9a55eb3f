* power: active power from both supplies at 36 uA
* ------------------------------------------------------------------------------
* Mean over three frames once the channel runs, by supply. The RTL under
* d_cosim drives the channel, and the sequencer's synthesised cell netlist
* runs beside it on transistors, on a rail tied to vddd from the start, with
* the channel's clock, pd, reset and comparator outputs. On the gated rail the
* cell netlist stopped ngspice as the rail rose after the release (design
* note 3.26). Each of its outputs carries the gate of a 4u/0.45u sg13_hv NMOS,
* about the input of a driver's level shifter. Its current is counted with
* that of vddd, and printed on its own too.

* With the cell netlist present the operating point failed under KLU and
* Sparse alike, and under KLU the run from zero stopped at 6 ns; Sparse with
* 1e12 Ohm shunts and 50 iterations a time point carries it through
* (design note 3.32).
.option sparse rshunt=1e12 itl4=50

.include $ROOT/benches/common/fixture.sp
.include $ROOT/circuits/qie_channel.sp
.include $ROOT/sim/qie_seq_cosim.sp
.include $ROOT/build/seq/qie_seq_cells.sp
.include sg13g2_stdcell.spice

* The input starts at the release. Drawn from a powered-down splitter it
* pulled in to -0.8 V, and the wake-up from there stopped ngspice.
vpd  pd_src 0 pwl(0 {vddd} {release} {vddd} {release+2n} 0)
isrc isense 0 pwl(0 0 {release} 0 {release+100n} 36u)

* ==============================================================================
* Cell netlist beside the RTL
* ==============================================================================

vcells vddd cells_rail 0
xcells clk pd xchan.rst_n xchan.cmp1 xchan.cmp2 xchan.cmp3 xchan.cmp4
+      c_code0 c_code1 c_valid c_bank c_samp_a c_samp_b c_strobe c_pre c_rst_a c_rst_b
+      c_sel0 c_sel1 c_sel2 c_sel3 c_sel4 c_sel5 c_sel6 c_sel7 c_pda c_warmed
+      cells_rail 0 qie_seq_cells

.subckt shifter_input in vss
xgate in vss vss vss sg13_hv_nmos w=4u l=0.45u as=1.92p ad=1.92p ps=8.96u pd=8.96u
.ends shifter_input

xl0  c_code0  0 shifter_input
xl1  c_code1  0 shifter_input
xl2  c_valid  0 shifter_input
xl3  c_bank   0 shifter_input
xl4  c_samp_a 0 shifter_input
xl5  c_samp_b 0 shifter_input
xl6  c_strobe 0 shifter_input
xl7  c_pre    0 shifter_input
xl8  c_rst_a  0 shifter_input
xl9  c_rst_b  0 shifter_input
xl10 c_sel0   0 shifter_input
xl11 c_sel1   0 shifter_input
xl12 c_sel2   0 shifter_input
xl13 c_sel3   0 shifter_input
xl14 c_sel4   0 shifter_input
xl15 c_sel5   0 shifter_input
xl16 c_sel6   0 shifter_input
xl17 c_sel7   0 shifter_input
xl18 c_pda    0 shifter_input
xl19 c_warmed 0 shifter_input

* The run starts from zero with the supplies' ramp instead of an operating
* point. The time step is held to 1 ns, because a 4.4 ns step into the
* supply ramp left ngspice at a time step of 1e-20 s with a bias npn13G2 in
* trouble at 42 ns.
.tran 10n {frame0+4.1u} 0 1n uic

.control
set num_threads=1
save i(vdd) i(vddd) v(vdd) v(vddd) i(vcells) v(pd)
run

* second to fourth frame after the release
meas tran released when v(pd)=0.6 fall=1
let from = released + 1.1325u
let to   = released + 4.1325u
let vdd_power  = -v(vdd)*i(vdd)
let vddd_power = -v(vddd)*i(vddd)
let cell_power = v(vddd)*i(vcells)
meas tran vdd_avg   avg vdd_power  from=$&from to=$&to
meas tran vddd_avg  avg vddd_power from=$&from to=$&to
meas tran cells_avg avg cell_power from=$&from to=$&to
let active_vdd_mw  = vdd_avg*1e3
let active_vddd_mw = vddd_avg*1e3
let cells_mw       = cells_avg*1e3
let active_mw      = active_vdd_mw + active_vddd_mw
print active_vdd_mw active_vddd_mw cells_mw active_mw
rusage totiter time
.endc
.end
