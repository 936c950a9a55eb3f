* coldstart_tb.sp    input side from power-up to its first release
.option method=gear reltol=1e-4
.include $ROOT/circuits/qie_bias.sp
.include $ROOT/circuits/qie_ota.sp
.include $ROOT/circuits/qie_split.sp

* ---------------------------------------------------------------
* Timing
* ---------------------------------------------------------------
* Supplies ramp from 20 ns to 120 ns as in the channel fixture. pd is
* released t_PU after that, and a power-down of 5 us follows the first
* 10 us of operation. vf and vlo are judged against their levels at the
* end of that power-down, z against the loop's own level before it, both
* at the end of t_PU and where the trim after each release ends.
.param tpu   = 2.5u
.param hold  = {tpu}
.param rel1  = {120n + hold}
.param down  = {rel1 + 10u}
.param rel2  = {down + 5u}
.param tend  = {rel2 + 10u}
.csparam rel1 = {rel1}
.csparam down = {down}
.csparam rel2 = {rel2}
.csparam tend = {tend}
.csparam half = {vdd/2}

* ---------------------------------------------------------------
* Supplies and references
* ---------------------------------------------------------------
vvdd   vdd    0      pwl(0 0 20n 0 120n {vdd})
vpd    pd     0      pwl(0 0 20n 0 120n {vdd} {rel1} {vdd} {rel1+5n} 0
+                        {down} 0 {down+5n} {vdd} {rel2} {vdd} {rel2+5n} 0)
vpdb   pd_b   0      pwl(0 0 {rel1} 0 {rel1+5n} {vdd}
+                        {down} {vdd} {down+5n} 0 {rel2} 0 {rel2+5n} {vdd})
vcmx   vcmx   0      pwl(0 0 20n 0 120n 0.30)
rcm    vcmx   vcm    1k
vthx   vthx   0      pwl(0 0 20n 0 120n 1.85)
rth    vthx   vthr   1k
ibi    0      ibias  pwl(0 0 20n 0 120n 5u)
rbi    ibias  0      10meg
vbuf   ibb    0      pwl(0 0 20n 0 120n {vdd-1})

* bus nodes held at the bank mid level
vb1    bus1   0      pwl(0 0 20n 0 120n 2.1)
vb2    bus2   0      pwl(0 0 20n 0 120n 2.1)
vb3    bus3   0      pwl(0 0 20n 0 120n 2.1)
vb4    bus4   0      pwl(0 0 20n 0 120n 2.1)

* ---------------------------------------------------------------
* Sense mirror model, zero input
* ---------------------------------------------------------------
rin    in     0      10meg
cin    in     0      2p

* ---------------------------------------------------------------
* Blocks
* ---------------------------------------------------------------
xbias  ibias vcm vthr in vcas vclamp vlo vf ib_ota ibb pd pd_b start vdd 0
+      qie_bias
xota   in vcm base vlo vf vcas ib_ota ibias start pd pd_b vdd 0 qie_ota
xsplit in base vcas vclamp bus1 bus2 bus3 bus4 vdd 0 qie_split

.control
set num_threads=1
save i(vb1) i(vvdd) v(xota.z) v(vf) v(vlo) v(start) v(xota.hold)
tran 1n $&tend 0 2n

* ---------------------------------------------------------------
* Levels at the end of t_PU
* ---------------------------------------------------------------
meas tran vf_pu   find v(vf)      at=$&rel1
meas tran vlo_pu  find v(vlo)     at=$&rel1
meas tran z_pu    find v(xota.z)  at=$&rel1
let asleep = rel2 - 10n
meas tran vf_set  find v(vf)      at=$&asleep
meas tran vlo_set find v(vlo)     at=$&asleep
let before = down - 10n
meas tran z_own   find v(xota.z)  at=$&before
let from = rel1 - 300n
meas tran idd_cold avg i(vvdd) from=$&from to=$&rel1
let vf_err_mv   = 1000*(vf_pu - vf_set)
let vlo_err_mv  = 1000*(vlo_pu - vlo_set)
let z_err_mv    = 1000*(z_pu - z_own)
let idd_cold_na = -1e9*idd_cold
meas tran t_start when v(start)=$&half fall=1
let start_end_us = 1e6*(t_start - 120n)
echo "start_end_us = $&start_end_us"
echo "vf_err_mv = $&vf_err_mv"
echo "vlo_err_mv = $&vlo_err_mv"
echo "z_err_mv = $&z_err_mv"
echo "idd_cold_na = $&idd_cold_na"
meas tran t_trim1 when v(xota.hold)=$&half fall=1
meas tran t_trim2 when v(xota.hold)=$&half fall=2
let at1 = t_trim1 - 5n
let at2 = t_trim2 - 5n
meas tran z_trim1 find v(xota.z) at=$&at1
meas tran z_trim2 find v(xota.z) at=$&at2
let z_trim1_mv = 1000*(z_trim1 - z_own)
let z_trim2_mv = 1000*(z_trim2 - z_own)
echo "z_trim1_mv = $&z_trim1_mv"
echo "z_trim2_mv = $&z_trim2_mv"

* ---------------------------------------------------------------
* Range-1 pedestal in 1 us windows
* ---------------------------------------------------------------
let i1 = -i(vb1)
let a = down - 1u
meas tran q_ref integ i1 from=$&a to=$&down
let ref_fc = 1e15*q_ref
echo "pedestal1_fc = $&ref_fc"
let a = rel1 + 2.1u
let b = a + 1u
meas tran q_cold2p1 integ i1 from=$&a to=$&b
let cold_2p1_pct = 100*(q_cold2p1/q_ref - 1)
echo "cold_2p1_pct = $&cold_2p1_pct"
let a = rel2 + 2.1u
let b = a + 1u
meas tran q_warm2p1 integ i1 from=$&a to=$&b
let warm_2p1_pct = 100*(q_warm2p1/q_ref - 1)
echo "warm_2p1_pct = $&warm_2p1_pct"
let a = rel1 + 3.1u
let b = a + 1u
meas tran q_cold3p1 integ i1 from=$&a to=$&b
let cold_3p1_pct = 100*(q_cold3p1/q_ref - 1)
echo "cold_3p1_pct = $&cold_3p1_pct"
let a = rel2 + 3.1u
let b = a + 1u
meas tran q_warm3p1 integ i1 from=$&a to=$&b
let warm_3p1_pct = 100*(q_warm3p1/q_ref - 1)
echo "warm_3p1_pct = $&warm_3p1_pct"
let a = rel1 + 3.25u
let b = a + 1u
meas tran q_cold3p25 integ i1 from=$&a to=$&b
let cold_3p25_pct = 100*(q_cold3p25/q_ref - 1)
echo "cold_3p25_pct = $&cold_3p25_pct"
let a = rel2 + 3.25u
let b = a + 1u
meas tran q_warm3p25 integ i1 from=$&a to=$&b
let warm_3p25_pct = 100*(q_warm3p25/q_ref - 1)
echo "warm_3p25_pct = $&warm_3p25_pct"
let a = rel1 + 4.1u
let b = a + 1u
meas tran q_cold4p1 integ i1 from=$&a to=$&b
let cold_4p1_pct = 100*(q_cold4p1/q_ref - 1)
echo "cold_4p1_pct = $&cold_4p1_pct"
let a = rel2 + 4.1u
let b = a + 1u
meas tran q_warm4p1 integ i1 from=$&a to=$&b
let warm_4p1_pct = 100*(q_warm4p1/q_ref - 1)
echo "warm_4p1_pct = $&warm_4p1_pct"
let a = rel1 + 5.1u
let b = a + 1u
meas tran q_cold5p1 integ i1 from=$&a to=$&b
let cold_5p1_pct = 100*(q_cold5p1/q_ref - 1)
echo "cold_5p1_pct = $&cold_5p1_pct"
let a = rel2 + 5.1u
let b = a + 1u
meas tran q_warm5p1 integ i1 from=$&a to=$&b
let warm_5p1_pct = 100*(q_warm5p1/q_ref - 1)
echo "warm_5p1_pct = $&warm_5p1_pct"
let a = tend - 1u
meas tran q_late integ i1 from=$&a to=$&tend
let late_pct = 100*(q_late/q_ref - 1)
echo "late_pct = $&late_pct"
.endc
.end
