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
* 1.0 pC pulse at 12.5 us on zero input, 30 nA from 19 us,
* full-scale rise at 23.5 us and fall at 26.5 us. The first power-up
* starts the zero capacitor from 0 V and needs about 7 us.
iin    in     0      pwl(0 0 12.5u 0 12.505u 10u 12.6u 10u 12.605u 0
+                        19u 0 19.005u 30n 23.5u 30n 23.505u 36u
+                        26.5u 36u 26.505u 30n)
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
save v(in) i(vb1) i(vb2) i(vb3) i(vb4) @n.xota.xmks.nsg13_hv_nmos[ids]
tran 1n 32u 0 2n

* ---------------------------------------------------------------
* Frame charges
* ---------------------------------------------------------------
let itot = -(i(vb1) + i(vb2) + i(vb3) + i(vb4))
meas tran q_ped1   integ itot from=10u   to=11u
meas tran q_ped2   integ itot from=11u   to=12u
meas tran q_pulse  integ itot from=12u   to=18u
meas tran q_low1   integ itot from=21u   to=22u
meas tran q_low2   integ itot from=22u   to=23u
meas tran q_high   integ itot from=25u   to=26u
meas tran q_fall1  integ itot from=27u   to=28u
meas tran q_fall2  integ itot from=28u   to=29u
meas tran q_fall3  integ itot from=29u   to=30u
meas tran q_fall4  integ itot from=30u   to=31u
meas tran vin_pulse_max max v(in) from=12.5u to=13.5u
meas tran vin_fall_max  max v(in) from=26.5u to=27.5u
meas tran vin_rise_300  find v(in) at=23.805u
meas tran vin_rise_min  min v(in) from=23.5u to=23.8u

* ---------------------------------------------------------------
* Recovery pull-down
* ---------------------------------------------------------------
let ipd = @n.xota.xmks.nsg13_hv_nmos[ids]
meas tran ipd_zero   avg ipd  from=10u   to=12u
meas tran ipd_low    avg ipd  from=21u   to=23u
meas tran ipd_high   avg ipd  from=25u   to=26u
meas tran ipd_pulse  integ ipd from=12u  to=18u
meas tran ipd_fall   integ ipd from=26.5u to=28u

* ---------------------------------------------------------------
* Figures
* ---------------------------------------------------------------
let ped_fc        = 1e15*(q_ped1 + q_ped2)/2
let pulse_fc      = 1e15*q_pulse - 6*ped_fc
let pulse_err_pct = 100*(pulse_fc/1000 - 1)
let low_fc        = 1e15*(q_low1 + q_low2)/2
let fall2_err_pct = 100*(1e15*q_fall2/low_fc - 1)
let fall3_err_pct = 100*(1e15*q_fall3/low_fc - 1)
let fall4_err_pct = 100*(1e15*q_fall4/low_fc - 1)
let fall1_err_pct = 100*(1e15*q_fall1/low_fc - 1)
let high_fc       = 1e15*q_high
let rise_err_mv   = 1000*(vin_rise_300 - 0.3)
let rise_dip_mv   = 1000*(vin_rise_min - 0.3)
let vin_pulse_mv  = 1000*(vin_pulse_max - 0.3)
let vin_fall_mv   = 1000*(vin_fall_max - 0.3)
let ipd_zero_pa   = 1e12*ipd_zero
let ipd_low_pa    = 1e12*ipd_low
let ipd_high_pa   = 1e12*ipd_high
let ipd_pulse_fc  = 1e15*ipd_pulse
let ipd_fall_fc   = 1e15*ipd_fall
echo "pedestal_fc = $&ped_fc"
echo "pulse_fc = $&pulse_fc"
echo "pulse_err_pct = $&pulse_err_pct"
echo "low_frame_fc = $&low_fc"
echo "high_frame_fc = $&high_fc"
echo "fall1_err_pct = $&fall1_err_pct"
echo "fall2_err_pct = $&fall2_err_pct"
echo "fall3_err_pct = $&fall3_err_pct"
echo "fall4_err_pct = $&fall4_err_pct"
echo "rise_err_mv = $&rise_err_mv"
echo "rise_dip_mv = $&rise_dip_mv"
echo "vin_pulse_peak_mv = $&vin_pulse_mv"
echo "vin_fall_peak_mv = $&vin_fall_mv"
echo "ipd_zero_pa = $&ipd_zero_pa"
echo "ipd_low_pa = $&ipd_low_pa"
echo "ipd_high_pa = $&ipd_high_pa"
echo "ipd_pulse_fc = $&ipd_pulse_fc"
echo "ipd_fall_fc = $&ipd_fall_fc"
.endc
.end
