* power: active power from both supplies at 36 uA
* ------------------------------------------------------------------------------
* Mean over three frames once the channel runs, by supply. The sequencer runs
* as RTL under d_cosim behind kit inverters, so its flip-flops are not in the
* figure. With its cell netlist on transistors, on the gated rail or beside the
* RTL, ngspice stopped in all but one of the configurations tried (design
* notes 3.26 and 3.32); the one run that went through put the cells at
* 0.008 mW.

.include $ROOT/benches/common/fixture.sp
.include $ROOT/circuits/qie_channel.sp
.include $ROOT/sim/qie_seq_cosim.sp
.include sg13g2_stdcell.spice

* The input starts at the release. Drawn from a powered-down splitter it
* pulled in to -0.8 V, and the wake-up from there stopped ngspice.
vpd  pd_src 0 pwl(0 {vddd} {release} {vddd} {release+2n} 0)
isrc isense 0 pwl(0 0 {release} 0 {release+100n} 36u)

* The time step is held to 1 ns, because a 4.4 ns step into the supply
* ramp left ngspice at a time step of 1e-20 s with a bias npn13G2 in
* trouble at 42 ns.
.tran 10n {frame0+4.1u} 0 1n

.control
set num_threads=1
save i(vdd) i(vddd) v(vdd) v(vddd) v(pd)
run

* second to fourth frame after the release
meas tran released when v(pd)=0.6 fall=1
let from = released + 1.1325u
let to   = released + 4.1325u
let vdd_power  = -v(vdd)*i(vdd)
let vddd_power = -v(vddd)*i(vddd)
meas tran vdd_avg  avg vdd_power  from=$&from to=$&to
meas tran vddd_avg avg vddd_power from=$&from to=$&to
let active_vdd_mw  = vdd_avg*1e3
let active_vddd_mw = vddd_avg*1e3
let active_mw      = active_vdd_mw + active_vddd_mw
print active_vdd_mw active_vddd_mw active_mw
rusage totiter time
.endc
.end
