* cmp_tb: qie_cmp decisions, timing and offset around vthr
* ---------------------------------------------------------------
* cmp_tb.sp    qie_cmp decision, timing and offset bench
* ---------------------------------------------------------------

.include sg13g2_stdcell.spice
.include $ROOT/circuits/qie_drv.sp
.include $ROOT/circuits/qie_cmp.sp
.option method=gear reltol=1e-4
.param vthr=1.85
* 1 TOhm from every node lets the operating point settle with the
* sampled nodes floating on a cold, slow die
.option rshunt=1e12

* ---------------------------------------------------------------
* supplies and references
* ---------------------------------------------------------------
vvdd     vdd     0   {vdd}
vvddd    vddd    0   {vddd}
vvss     vss     0   0
vvthr    vthr_s  0   {vthr}
rvthr    vthr_s  vthr 1k

* ---------------------------------------------------------------
* held banks
* ---------------------------------------------------------------
* Decisions alternate between banks B and A, one every 300 ns. Each
* bank is set through 20 kOhm while the other one is sampled. The first
* twelve levels check the decision at +-30 mV and +-5 mV after either
* answer and after both ends of the swing; a staircase of 5 mV steps
* from -30 mV to +30 mV follows and gives the offset.
vha      ha_s    0   pwl(0n {vthr+0.030} 630n {vthr+0.030} 635n {vthr-0.030}
+ 1230n {vthr-0.030} 1235n {vthr+0.005} 1830n {vthr+0.005}
+ 1835n {vthr-0.005} 2430n {vthr-0.005} 2435n 1.45 3030n 1.45
+ 3035n {vthr+0.005} 3630n {vthr+0.005} 3635n {vthr-0.025}
+ 4230n {vthr-0.025} 4235n {vthr-0.015} 4830n {vthr-0.015}
+ 4835n {vthr-0.005} 5430n {vthr-0.005} 5435n {vthr+0.005}
+ 6030n {vthr+0.005} 6035n {vthr+0.015} 6630n {vthr+0.015}
+ 6635n {vthr+0.025})
vhb      hb_s    0   pwl(0n {vthr-0.030} 330n {vthr-0.030} 335n {vthr+0.030}
+ 930n {vthr+0.030} 935n {vthr-0.005} 1530n {vthr-0.005}
+ 1535n {vthr+0.005} 2130n {vthr+0.005} 2135n 2.45 2730n 2.45
+ 2735n {vthr-0.005} 3330n {vthr-0.005} 3335n {vthr-0.030}
+ 3930n {vthr-0.030} 3935n {vthr-0.020} 4530n {vthr-0.020}
+ 4535n {vthr-0.010} 5130n {vthr-0.010} 5135n {vthr+0.000}
+ 5730n {vthr+0.000} 5735n {vthr+0.010} 6330n {vthr+0.010}
+ 6335n {vthr+0.020} 6930n {vthr+0.020} 6935n {vthr+0.030})
rha      ha_s    ha  20k
rhb      hb_s    hb  20k
xca      ha      vss cap_cmim w=32.93u l=32.93u
xcb      hb      vss cap_cmim w=32.93u l=32.93u

* ---------------------------------------------------------------
* sequencer outputs through kit buffers
* ---------------------------------------------------------------
* Sampling 125 ns, then strobe for 62.5 ns from the same edge, as in
* states 0 to 2 of a frame. samp_b starts high, because the sampled
* nodes would float in the operating point.
vsampb   sampb_s 0   pulse({vddd} 0 145n 0.2n 0.2n 475n 600n)
vsampa   sampa_s 0   pulse(0 {vddd} 320n 0.2n 0.2n 125n 600n)
vstrobe  strb_s  0   pulse(0 {vddd} 145n 0.2n 0.2n 62.5n 300n)
xbsampa  samp_a  sampa_s vddd vss sg13g2_buf_1
xbsampb  samp_b  sampb_s vddd vss sg13g2_buf_1
xbstrobe strobe  strb_s  vddd vss sg13g2_buf_1
xblow    low     vss     vddd vss sg13g2_buf_1
xdrv low samp_a samp_b strobe low low low low low low low low low low low
+ ia ia_b ib ib_b ra_b rb_b sa sa_b sb sb_b st pre_b m0 m0_b m1 m1_b m2 m2_b
+ m3 m3_b m4 m4_b m5 m5_b m6 m6_b m7 m7_b vss vdd vddd vss qie_drv

* ---------------------------------------------------------------
* comparator under test and its three neighbours on the controls
* ---------------------------------------------------------------
xcmp     ha hb vthr sa sa_b sb sb_b st out vdd vddd vss qie_cmp
* estimated wire and gate load of the other comparators
cwsa     sa      0   50f
cwsab    sa_b    0   50f
cwsb     sb      0   50f
cwsbb    sb_b    0   50f
cwst     st      0   170f
* sequencer input buffer and wire
xbin     cap_out out     vddd vss sg13g2_buf_1
cwout    out     0   10f

* ---------------------------------------------------------------
* decisions
* ---------------------------------------------------------------
* The sequencer captures on the edge that ends the strobe state, where
* strobe falls, so every answer is read 2 ns after strobe falls and
* 40 ns after it rises. wrong counts every check level, and wrong_30mv
* only those at 30 mV or more, which must hold in every mismatch sample.
.control
set num_threads=1
save v(ha) v(hb) v(vthr) v(strobe) v(out) v(xcmp.sp) v(xcmp.sn) v(vddd)
tran 0.5n 7520n
meas tran vl find v(vddd) at=1n
let half = vl/2
* levels in mV; negative values need parentheses in compose
compose level values (-30) 30 30 (-30) (-5) 5 5 (-5) 600 (-400) (-5) 5 (-30) (-25) (-20) (-15) (-10) (-5) 0 5 10 15 20 25 30
let decided = vector(25)
let wrong = 0
let wrong_30mv = 0
let hold_ns = 1000
let decide_ns = 0
let sample_err_mv = 0
let dsample = v(xcmp.sp) - v(xcmp.sn)
let dha = v(ha) - v(vthr)
let dhb = v(hb) - v(vthr)
let k = 0
while k < 25
  let nth = k + 1
  meas tran tsr when v(strobe)=$&half rise=$&nth
  meas tran tsf when v(strobe)=$&half fall=$&nth
  let tearly = tsr + 40e-9
  let tlate = tsf + 2e-9
  meas tran early find v(out) at=$&tearly
  meas tran late find v(out) at=$&tlate
  meas tran peak max v(out) from=$&tsr to=$&tlate
  let expect = level[k] lt 0
  let decided[k] = late gt half
  if k < 12
    let miss = ((early gt half) ne expect) + ((late gt half) ne expect)
    if expect eq 0
      let miss = miss + (peak gt half)
    end
    let wrong = wrong + miss
    if abs(level[k]) ge 30
      let wrong_30mv = wrong_30mv + miss
    end
  end
  if (expect eq 1) & (late gt half)
    meas tran tup when v(out)=$&half rise=1 from=$&tsr
    meas tran tdown when v(out)=$&half fall=1 from=$&tsf
    let decide = 1e9*(tup - tsr)
    let hold = 1e9*(tdown - tsf)
    if decide > decide_ns
      let decide_ns = decide
    end
    if hold < hold_ns
      let hold_ns = hold
    end
  end
  meas tran sampled find dsample at=$&tsr
  if k % 2 = 0
    meas tran held find dhb at=$&tsr
  else
    meas tran held find dha at=$&tsr
  end
  let error = 1000*abs(sampled - held)
  if (abs(level[k]) le 30) & (error > sample_err_mv)
    let sample_err_mv = error
  end
  let k = k + 1
end

* offset from the count of staircase levels that read as crossed
let crossed = 0
let k = 12
while k < 25
  let crossed = crossed + decided[k]
  let k = k + 1
end
let offset_mv = -30 + 5*crossed - 2.5
echo
echo "wrong = $&wrong"
echo "wrong_30mv = $&wrong_30mv"
echo "stair_crossed = $&crossed"
echo "offset_mv = $&offset_mv"
echo "decide_ns = $&decide_ns"
echo "hold_ns = $&hold_ns"
echo "sample_err_mv = $&sample_err_mv"
.endc
.end
