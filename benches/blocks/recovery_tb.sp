* recovery_tb.sp    input recovery charge through the splitter
.option method=gear reltol=1e-4
.include $ROOT/circuits/qie_bias.sp
.include $ROOT/circuits/qie_ota.sp
.include $ROOT/circuits/qie_split.sp

* ---------------------------------------------------------------
* Supplies and references
* ---------------------------------------------------------------
vvdd   vdd    0      pwl(0 0 0.5u {vdd})
vpd    pd     0      pwl(0 0 0.5u {vdd} 1u {vdd} 1.005u 0)
vpdb   pd_b   0      pwl(0 0 1u 0 1.005u {vdd})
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
* Sense mirror model
* ---------------------------------------------------------------
* 1.05 pC pulse at 5 us on zero input, 30 nA from 8 us, full-scale
* step up at 11 us and down at 15 us
iin    in     0      pwl(0 0 5u 0 5.005u 10u 5.105u 10u 5.110u 0
+                        8u 0 8.005u 30n 11u 30n 11.005u 36u 15u 36u 15.005u 30n)
rin    in     0      10meg
cin    in     0      2p

* ---------------------------------------------------------------
* Blocks
* ---------------------------------------------------------------
xbias  ibias vcm vthr in vcas vclamp vpre ib_ota ibb pd pd_b vdd 0 qie_bias
xota   in vcm base vpre ib_ota pd pd_b vdd 0 qie_ota
xsplit in base vcas vclamp bus1 bus2 bus3 bus4 vdd 0 qie_split

.control
set num_threads=1
save v(in) i(vb1) i(vb2) i(vb3) i(vb4)
+    @n.xota.xmds1.nsg13_hv_nmos[ids] @n.xota.xmds2.nsg13_hv_nmos[ids]
+    @n.xota.xmus.nsg13_hv_nmos[ids]
tran 1n 20u 0 2n

* ---------------------------------------------------------------
* Frame charges
* ---------------------------------------------------------------
let itot = -(i(vb1) + i(vb2) + i(vb3) + i(vb4))
meas tran q_base1  integ itot from=2.9u  to=3.9u
meas tran q_base2  integ itot from=3.9u  to=4.9u
meas tran q_pulse1 integ itot from=4.9u  to=5.9u
meas tran q_pulse2 integ itot from=5.9u  to=6.9u
meas tran q_pulse3 integ itot from=6.9u  to=7.9u
meas tran q_low    integ itot from=10u   to=11u
meas tran q_rise   integ itot from=12u   to=13u
meas tran q_high   integ itot from=14u   to=15u
meas tran q_fall1  integ itot from=16u   to=17u
meas tran q_fall2  integ itot from=17u   to=18u
meas tran q_late   integ itot from=19u   to=20u
meas tran vin_pulse_max max v(in) from=5u  to=6u
meas tran vin_fall_max  max v(in) from=15u to=17u

* ---------------------------------------------------------------
* Recovery currents in steady state
* ---------------------------------------------------------------
let ipd  = @n.xota.xmds1.nsg13_hv_nmos[ids]
let izdn = @n.xota.xmds2.nsg13_hv_nmos[ids]
let izup = @n.xota.xmus.nsg13_hv_nmos[ids]
meas tran ipd_zero   avg ipd  from=3.9u to=4.9u
meas tran izdn_zero  avg izdn from=3.9u to=4.9u
meas tran izup_zero  avg izup from=3.9u to=4.9u
meas tran ipd_high   avg ipd  from=14u  to=15u
meas tran izdn_high  avg izdn from=14u  to=15u
meas tran izup_high  avg izup from=14u  to=15u
meas tran ipd_pulse  integ ipd from=4.9u to=6.9u

* ---------------------------------------------------------------
* Figures
* ---------------------------------------------------------------
let pulse_fc      = 1e15*(q_pulse1 + q_pulse2 - q_base1 - q_base2)
let pulse_err_pct = 100*(pulse_fc/1050 - 1)
let tail_fc       = 1e15*(q_pulse3 - q_base2)
let fall1_err_fc  = 1e15*(q_fall1 - q_low)
let fall2_err_fc  = 1e15*(q_fall2 - q_low)
let late_err_fc   = 1e15*(q_late - q_low)
let rise_err_pct  = 100*(q_rise/q_high - 1)
let low_fc        = 1e15*q_low
let high_fc       = 1e15*q_high
let vin_pulse_mv  = 1000*(vin_pulse_max - 0.3)
let vin_fall_mv   = 1000*(vin_fall_max - 0.3)
let ipd_zero_na   = 1e9*ipd_zero
let izdn_zero_na  = 1e9*izdn_zero
let izup_zero_na  = 1e9*izup_zero
let ipd_high_na   = 1e9*ipd_high
let izdn_high_na  = 1e9*izdn_high
let izup_high_na  = 1e9*izup_high
let ipd_pulse_fc  = 1e15*ipd_pulse
echo "pulse_fc = $&pulse_fc"
echo "pulse_err_pct = $&pulse_err_pct"
echo "pulse_tail_fc = $&tail_fc"
echo "low_frame_fc = $&low_fc"
echo "high_frame_fc = $&high_fc"
echo "fall1_err_fc = $&fall1_err_fc"
echo "fall2_err_fc = $&fall2_err_fc"
echo "fall_late_err_fc = $&late_err_fc"
echo "rise_err_pct = $&rise_err_pct"
echo "vin_pulse_peak_mv = $&vin_pulse_mv"
echo "vin_fall_peak_mv = $&vin_fall_mv"
echo "ipd_zero_na = $&ipd_zero_na"
echo "izdn_zero_na = $&izdn_zero_na"
echo "izup_zero_na = $&izup_zero_na"
echo "ipd_high_na = $&ipd_high_na"
echo "izdn_high_na = $&izdn_high_na"
echo "izup_high_na = $&izup_high_na"
echo "ipd_pulse_fc = $&ipd_pulse_fc"
.endc
.end
