* wake_tb.sp    zero capacitor hold through power-down and wake-up
.option method=gear reltol=1e-4
.include $ROOT/circuits/qie_bias.sp
.include $ROOT/circuits/qie_ota.sp
.include $ROOT/circuits/qie_split.sp

* ---------------------------------------------------------------
* Supplies and references
* ---------------------------------------------------------------
* Powered down from the start, released at 1 us, down again from
* 9 us to 19 us and from 26 us to 26.3 us. The first release comes after
* a t_PU of only 0.5 us.
vvdd   vdd    0      pwl(0 0 0.5u {vdd})
vpd    pd     0      pwl(0 0 0.5u {vdd} 1u {vdd} 1.005u 0
+                        9u 0 9.005u {vdd} 19u {vdd} 19.005u 0
+                        26u 0 26.005u {vdd} 26.3u {vdd} 26.305u 0)
vpdb   pd_b   0      pwl(0 0 1u 0 1.005u {vdd}
+                        9u {vdd} 9.005u 0 19u 0 19.005u {vdd}
+                        26u {vdd} 26.005u 0 26.3u 0 26.305u {vdd})
vcmx   vcmx   0      0.30
rcm    vcmx   vcm    1k
vthx   vthx   0      1.85
rth    vthx   vthr   1k
ibi    0      ibias  5u
rbi    ibias  0      10meg
vbuf   ibb    0      {vdd-1}

* bus nodes held at the bank mid level
vb1    bus1   0      2.1
vb2    bus2   0      2.1
vb3    bus3   0      2.1
vb4    bus4   0      2.1

* ---------------------------------------------------------------
* Sense mirror model, zero input
* ---------------------------------------------------------------
rin    in     0      10meg
cin    in     0      2p

* ---------------------------------------------------------------
* Blocks
* ---------------------------------------------------------------
xbias  ibias vcm vthr in vcas vclamp vlo vf ib_ota ibb pd pd_b start vdd 0 qie_bias
xota   in vcm base vlo vf vcas ib_ota ibias start pd pd_b vdd 0 qie_ota
xsplit in base vcas vclamp bus1 bus2 bus3 bus4 vdd 0 qie_split

.control
set num_threads=1
save i(vb1) i(vvdd) v(xota.z)
tran 1n 32u 0 2n

* ---------------------------------------------------------------
* Range-1 pedestal in 1 us windows
* ---------------------------------------------------------------
let i1 = -i(vb1)
meas tran q_first1 integ i1 from=3.1u  to=4.1u
meas tran q_cold3  integ i1 from=4.1u  to=5.1u
meas tran q_cold4  integ i1 from=5.1u  to=6.1u
meas tran q_cold5  integ i1 from=6.1u  to=7.1u
meas tran q_cold6  integ i1 from=7.1u  to=8.1u
meas tran q_ref    integ i1 from=8u    to=9u
meas tran q_a1     integ i1 from=21.1u to=22.1u
meas tran q_a2     integ i1 from=22.1u to=23.1u
meas tran q_a3     integ i1 from=23.1u to=24.1u
meas tran q_b1     integ i1 from=28.4u to=29.4u
meas tran q_b2     integ i1 from=29.4u to=30.4u
meas tran q_late   integ i1 from=31u   to=32u
meas tran z_entry  find v(xota.z) at=8.99u
meas tran z_exit   find v(xota.z) at=18.99u
meas tran idd_pd   avg i(vvdd) from=14u to=18.9u
meas tran idd_on   avg i(vvdd) from=31u to=32u

* ---------------------------------------------------------------
* Figures
* ---------------------------------------------------------------
let ref_fc       = 1e15*q_late
let first_err    = 100*(q_first1/q_late - 1)
let ref5_err     = 100*(q_ref/q_late - 1)
let cold3_err    = 100*(q_cold3/q_late - 1)
let cold4_err    = 100*(q_cold4/q_late - 1)
let cold5_err    = 100*(q_cold5/q_late - 1)
let cold6_err    = 100*(q_cold6/q_late - 1)
let a1_err       = 100*(q_a1/q_late - 1)
let a2_err       = 100*(q_a2/q_late - 1)
let a3_err       = 100*(q_a3/q_late - 1)
let b1_err       = 100*(q_b1/q_late - 1)
let b2_err       = 100*(q_b2/q_late - 1)
let z_drift_mv   = 1000*(z_exit - z_entry)
let idd_pd_na    = -1e9*idd_pd
let idd_on_ua    = -1e6*idd_on
echo "pedestal1_fc = $&ref_fc"
echo "first_2p1_err_pct = $&first_err"
echo "first_3p1_err_pct = $&cold3_err"
echo "first_4p1_err_pct = $&cold4_err"
echo "first_5p1_err_pct = $&cold5_err"
echo "first_6p1_err_pct = $&cold6_err"
echo "before_pd_err_pct = $&ref5_err"
echo "long_2p1_err_pct = $&a1_err"
echo "long_3p1_err_pct = $&a2_err"
echo "long_4p1_err_pct = $&a3_err"
echo "short_2p1_err_pct = $&b1_err"
echo "short_3p1_err_pct = $&b2_err"
echo "z_drift_mv = $&z_drift_mv"
echo "idd_pd_na = $&idd_pd_na"
echo "idd_on_ua = $&idd_on_ua"
.endc
.end
