* split_tb.sp    range shares, headroom and bus loads of the splitter
* ---------------------------------------------------------------

.option method=gear reltol=1e-4
* Shunts from every node keep Newton out of NaN in the bias replica's
* npn13G2 at 36 uA on a fast, cold die (ff, 3.6 V, -40 C). With the
* start-up path in the bias block the operating point at ss nmos, ff pmos
* and -40 C failed with 1000 TOhm and runs with 10 TOhm, which moves the
* zero-input share of range 4 by 0.02%. At 1 TOhm the shunts on the buses
* moved the zero-input shares by 0.15%.
.option rshunt=1e13
* With the zero-capacitor trim in qie_ota, Newton found no operating point
* at zero input at ff, 3.6 V, -40 C from its own start; from in at vcm it
* does. The one with 36 uA and range 1 at the floor still fails there
* (design note 3.39, on the pending list).
.nodeset v(in)=0.3
.include $ROOT/circuits/qie_bias.sp
.include $ROOT/circuits/qie_ota.sp
.include $ROOT/circuits/qie_split.sp

* ---------------------------------------------------------------
* Supplies and references
* ---------------------------------------------------------------
vvdd   vdd    0      {vdd}
vpd    pd     0      0
vpdb   pd_b   0      {vdd}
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
iin    in     0      0
rin    in     0      10meg
cin    in     0      2p

xbias  ibias vcm vthr in vcas vclamp vlo vf ib_ota ibb pd pd_b start vdd 0 qie_bias
xota   in vcm base vlo vf vcas ib_ota ibias start pd pd_b vdd 0 qie_ota
xsplit in base vcas vclamp bus1 bus2 bus3 bus4 vdd 0 qie_split

.control
set num_threads=1

* ---------------------------------------------------------------
* Shares and headroom over the input range
* ---------------------------------------------------------------
dc iin 0 36.5u 0.5u
let itot = i(vb1) + i(vb2) + i(vb3) + i(vb4)
let share1 = i(vb1)/itot
let share2 = i(vb2)/itot
let share3 = i(vb3)/itot
let share4 = i(vb4)/itot
meas dc s1 find share1 at=36u
meas dc s2 find share2 at=36u
meas dc s3 find share3 at=36u
meas dc s4 find share4 at=36u
meas dc s1z find share1 at=0
meas dc s4z find share4 at=0
let err1 = 100*(s1*40/27 - 1)
let err2 = 100*(s2*40/9 - 1)
let err3 = 100*(s3*40/3 - 1)
let err4 = 100*(s4*40 - 1)
let err1z = 100*(s1z*40/27 - 1)
let err4z = 100*(s4z*40 - 1)
let vce1 = v(xsplit.c1) - v(xsplit.e1)
let vce4 = v(xsplit.c4) - v(xsplit.e40)
let vbc1 = v(base) - v(xsplit.c1)
let vbc4 = v(base) - v(xsplit.c4)
meas dc vce1_max max vce1
meas dc vce4_max max vce4
meas dc vbc1_max max vbc1
meas dc vbc4_max max vbc4
meas dc base_max max v(base)
meas dc base_min min v(base)
meas dc c1_min min v(xsplit.c1)
meas dc c1_max max v(xsplit.c1)
let vce_max = vce1_max
if vce4_max > vce_max
  let vce_max = vce4_max
end
let vbc_max = vbc1_max
if vbc4_max > vbc_max
  let vbc_max = vbc4_max
end
let vce_margin = 1000*(1.2 - vce_max)
let vbc_margin = 1000*(0.3 - vbc_max)
echo "share1_err_pct = $&err1"
echo "share2_err_pct = $&err2"
echo "share3_err_pct = $&err3"
echo "share4_err_pct = $&err4"
echo "share1_zero_err_pct = $&err1z"
echo "share4_zero_err_pct = $&err4z"
echo "vce_max_v = $&vce_max"
echo "vbc_max_v = $&vbc_max"
echo "vce_margin_mv = $&vce_margin"
echo "vbc_margin_mv = $&vbc_margin"
echo "base_min_v = $&base_min"
echo "base_max_v = $&base_max"
echo "collector_min_v = $&c1_min"
echo "collector_max_v = $&c1_max"

* ---------------------------------------------------------------
* Clamp leakage at vthr and clamp drive at the floor
* ---------------------------------------------------------------
alter iin dc=0
op
echo "vclamp_v = $&v(vclamp)"
echo "vcas_v = $&v(vcas)"
echo "vcg_v = $&v(xsplit.vcg)"
echo "floor_v = $&v(xbias.ku)"
set ibus_hi = $&i(vb1)
alter vb1 dc=1.85
op
let leak = 1e9*(i(vb1) - $ibus_hi)
echo "clamp_leak_na = $&leak"
alter iin dc=36u
alter vb1 dc=2.1
op
set ic1_full = $&i(vb1)
alter vb1 dc=1.45
op
let clamp_share = 100*(1 - i(vb1)/$ic1_full)
echo "clamp_share_at_floor_pct = $&clamp_share"
alter vb1 dc=2.1
alter iin dc=0

* ---------------------------------------------------------------
* Bus capacitance at 1 MHz
* ---------------------------------------------------------------
* Each bus in turn, at the mid level and at vthr. Results go into
* variables, because every ac run starts a plot of its own.
foreach level 2.1 1.85
  foreach range 1 2 3 4
    alter vb$range dc=$level
  end
  foreach range 1 2 3 4
    alter vb$range ac=1
    ac lin 1 1meg 1meg
    let cbus_ff = 1e15*abs(imag(i(vb$range)))/(2*pi*1e6)
    if $level = 2.1
      set cbus_mid_{$range} = $&cbus_ff
    else
      set cbus_low_{$range} = $&cbus_ff
    end
    alter vb$range ac=0
  end
end
let cmid = vector(4)
let cmid[0] = $cbus_mid_1
let cmid[1] = $cbus_mid_2
let cmid[2] = $cbus_mid_3
let cmid[3] = $cbus_mid_4
let clow = vector(4)
let clow[0] = $cbus_low_1
let clow[1] = $cbus_low_2
let clow[2] = $cbus_low_3
let clow[3] = $cbus_low_4
echo "cbus1_ff = $cbus_mid_1"
echo "cbus2_ff = $cbus_mid_2"
echo "cbus3_ff = $cbus_mid_3"
echo "cbus4_ff = $cbus_mid_4"
echo "cbus1_vthr_ff = $cbus_low_1"
echo "cbus4_vthr_ff = $cbus_low_4"
let cbus_pct = 100*vecmax(cmid)/1670
let cbus_spread = 100*(vecmax(cmid)/vecmin(cmid) - 1)
let cbus_vthr_spread = 100*(vecmax(clow)/vecmin(clow) - 1)
echo "cbus_pct = $&cbus_pct"
echo "cbus_spread_pct = $&cbus_spread"
echo "cbus_vthr_spread_pct = $&cbus_vthr_spread"
.endc
.end
