* cint_tb: held and bus capacitance of range 1
* ---------------------------------------------------------------
* cint_tb.sp    integrating capacitance from a known charge
* ---------------------------------------------------------------

.include $ROOT/circuits/qie_bias.sp
.include $ROOT/circuits/qie_split.sp
.include $ROOT/circuits/qie_bank.sp
.include $ROOT/circuits/qie_cmp.sp
.include $ROOT/circuits/qie_mux.sp
.option method=gear reltol=1e-4

* ---------------------------------------------------------------
* Supplies and references
* ---------------------------------------------------------------
vvdd     vdd     0   {vdd}
vvddd    vddd    0   {vddd}
vvss     vss     0   0
vvrst    vrst_s  0   2.45
rvrst    vrst_s  vrst 200
vthx     vthr_s  0   1.85
rthr     vthr_s  vthr 1k
vcmx     vcm_s   0   0.30
rcm      vcm_s   vcm  1k
ibi      0       ibias 5u
rbi      ibias   0   10meg
vbuf     ibb     0   {vdd-1}
vpd      pd      0   0
vpdb     pd_b    0   {vdd}

* ---------------------------------------------------------------
* Splitter as the bus load
* ---------------------------------------------------------------
* The units are cut off (base at 0 V, in held at vcm), so only the
* cascode drains and clamp sources load the buses. A known current
* discharges bus1 in their place.
vin      in      0   0.30
vbase    base    0   0
xbias    ibias vcm vthr in vcas vclamp vlo vf ib_ota ibb pd pd_b start vdd vss qie_bias
xsplit   in base vcas vclamp bus1 bus2 bus3 bus4 vdd vss qie_split
iint     bus1    0   1.5u
vbus2    bus2    0   2.45
vbus3    bus3    0   2.45
vbus4    bus4    0   2.45

* ---------------------------------------------------------------
* Switch controls
* ---------------------------------------------------------------
* Both banks are reset at start. A integrates from 30 ns to 800 ns, and
* B from 800.5 ns after a break-before-make gap of 0.5 ns. The sampling
* gates close briefly at start, because the sampled nodes would float in
* the operating point, and are open while the slopes are taken.
via      ia      0   pwl(0 {vdd} 800n {vdd} 800.3n 0)
viab     ia_b    0   pwl(0 0 800n 0 800.3n {vdd})
vib      ib      0   pwl(0 0 800.5n 0 800.8n {vdd})
vibb     ib_b    0   pwl(0 {vdd} 800.5n {vdd} 800.8n 0)
vrab     ra_b    0   pwl(0 0 30n 0 30.3n {vdd})
vrbb     rb_b    0   pwl(0 0 790n 0 790.3n {vdd})
vsa      sa      0   pwl(0 {vdd} 20n {vdd} 20.3n 0)
vsab     sa_b    0   pwl(0 0 20n 0 20.3n {vdd})
vsb      sb      0   0
vsbb     sb_b    0   {vdd}
vst      st      0   0
vm       moff    0   0
vmb      moff_b  0   {vdd}

* ---------------------------------------------------------------
* Bank, comparator and multiplexer of range 1
* ---------------------------------------------------------------
xbank    bus1 ha hb ia ia_b ib ib_b ra_b rb_b vrst vdd vss qie_bank
xcmp     ha hb vthr sa sa_b sb sb_b st out vdd vddd vss qie_cmp
xmux     ha hb vrst vrst vrst vrst vrst vrst
+        moff moff_b moff moff_b moff moff_b moff moff_b
+        moff moff_b moff moff_b moff moff_b moff moff_b
+        vss vrst mbus vdd vss qie_mux

* ---------------------------------------------------------------
* Capacitance from the time taken for 0.5 V of each bank's swing
* ---------------------------------------------------------------
* The bus share m comes from the swap: B connects at vrst to a bus
* left at A's final level, and starts from vrst - m (vrst - A). B's
* start is its discharge line taken back to the middle of its
* switch edge. The held part, (1 - m) of the whole, sets full scale.
.control
set num_threads=1
save v(ha) v(hb) v(bus1)
tran 1n 1500n
meas tran ta1 when v(ha)=2.40 fall=1
meas tran ta2 when v(ha)=1.90 fall=1
meas tran tb1 when v(hb)=2.40 fall=1 from=801n
meas tran tb2 when v(hb)=1.90 fall=1 from=801n
meas tran va_end find v(ha) at=805n
meas tran vrst_b find v(hb) at=795n
let cint_a = 1.5e-6*(ta2 - ta1)/0.5
let cint_b = 1.5e-6*(tb2 - tb1)/0.5
let vb_start = 2.40 + 0.5*(tb1 - 800.65e-9)/(tb2 - tb1)
let share = (vrst_b - vb_start)/(vrst_b - va_end)
let cint_a_pf = 1e12*cint_a
let cint_b_pf = 1e12*cint_b
let cint_pf = 1e12*(cint_a + cint_b)/2
let cbus_ff = 1e15*share*cint_b
let cheld_pf = cint_pf*(1 - share)
let fs_charge_pc = cheld_pf*0.6
let boundary1_ua = fs_charge_pc*40/27
let boundary4_ua = fs_charge_pc*40
echo "cint_a_pf = $&cint_a_pf"
echo "cint_b_pf = $&cint_b_pf"
echo "cint_pf = $&cint_pf"
echo "bus_share = $&share"
echo "cbus_ff = $&cbus_ff"
echo "cheld_pf = $&cheld_pf"
echo "fs_charge_pc = $&fs_charge_pc"
echo "boundary1_ua = $&boundary1_ua"
echo "boundary4_ua = $&boundary4_ua"
.endc
.end
