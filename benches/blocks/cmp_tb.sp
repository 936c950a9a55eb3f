* cmp_tb: qie_cmp decisions 30 mV either side of vthr
* ---------------------------------------------------------------
* cmp_tb.sp    qie_cmp decision and injection bench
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
* Each bank is set through 20 kOhm a frame before it is sampled.
vha      ha_s    0   pwl(0 {vthr-0.03} 620.0n {vthr-0.03} 625n {vthr+0.03} 1220.0n {vthr+0.03} 1225n 2.45 1820.0n 2.45 1825n 1.45)
vhb      hb_s    0   pwl(0 {vthr+0.03} 320.0n {vthr+0.03} 325n {vthr-0.03} 920.0n {vthr-0.03} 925n {vthr-0.047} 1520.0n {vthr-0.047} 1525n {vthr-0.03} 2120.0n {vthr-0.03} 2125n {vthr+0.03})
rha      ha_s    ha  20k
rhb      hb_s    hb  20k
xca      ha      vss cap_cmim w=32.85u l=32.85u
xcb      hb      vss cap_cmim w=32.85u l=32.85u

* ---------------------------------------------------------------
* sequencer outputs through kit buffers
* ---------------------------------------------------------------
* 300 ns frames, sampling 125 ns, strobe 62.5 ns from the same edge
* samp_b starts high, because the sampled nodes would float in the operating point
vsampb   sampb_s 0   pulse({vddd} 0 145n 0.2n 0.2n 475n 600n)
vsampa   sampa_s 0   pulse(0 {vddd} 320n 0.2n 0.2n 125n 600n)
vstrobe  strb_s  0   pulse(0 {vddd} 145n 0.2n 0.2n 62.5n 300n)
xbsampa  samp_a  sampa_s vddd vss sg13g2_buf_1
xbsampb  samp_b  sampb_s vddd vss sg13g2_buf_1
xbstrobe strobe  strb_s  vddd vss sg13g2_buf_1
xblow    low     vss     vddd vss sg13g2_buf_1
xdrv low samp_a samp_b strobe low low low low low low low low low low low low
+ ia ia_b ib ib_b ra_b rb_b sa sa_b sb sb_b st pre_b m0 m0_b m1 m1_b m2 m2_b
+ m3 m3_b m4 m4_b m5 m5_b m6 m6_b m7 m7_b pd pd_b vdd vddd vss qie_drv

* ---------------------------------------------------------------
* comparator under test and its three neighbours on the controls
* ---------------------------------------------------------------
xcmp     ha hb vthr sa sa_b sb sb_b st out vdd vddd vss qie_cmp
* estimated wire and gate load of the other comparators
cwsa     sa      0   50f
cwsab    sa_b    0   50f
cwsb     sb      0   50f
cwsbb    sb_b    0   50f
cwst     st      0   120f
cwout    out     0   10f

* ---------------------------------------------------------------
* decisions
* ---------------------------------------------------------------
.control
set num_threads=1
tran 0.1n 2720n
meas tran vl find v(vddd) at=1n
let dsample = v(xcmp.sp) - v(xcmp.sn)
let dha = v(ha) - v(vthr)
let dhb = v(hb) - v(vthr)
let wrong = 0
meas tran tst_0 when v(st)=0.5 rise=1
meas tran sampled_0 find dsample at=$&tst_0
meas tran held_0 find dhb at=$&tst_0
meas tran early_0 find v(out) at=165n
meas tran late_0 find v(out) at=315n
let wrong = wrong + ((early_0 gt vl/2) ne 0) + ((late_0 gt vl/2) ne 0)
let decision_0 = late_0 gt vl/2
let sample_error_mv_0 = 1000*(sampled_0 - held_0)
meas tran tst_1 when v(st)=0.5 rise=2
meas tran sampled_1 find dsample at=$&tst_1
meas tran held_1 find dha at=$&tst_1
meas tran early_1 find v(out) at=465n
meas tran late_1 find v(out) at=615n
let wrong = wrong + ((early_1 gt vl/2) ne 1) + ((late_1 gt vl/2) ne 1)
let decision_1 = late_1 gt vl/2
let sample_error_mv_1 = 1000*(sampled_1 - held_1)
meas tran tst_2 when v(st)=0.5 rise=3
meas tran sampled_2 find dsample at=$&tst_2
meas tran held_2 find dhb at=$&tst_2
meas tran early_2 find v(out) at=765n
meas tran late_2 find v(out) at=915n
let wrong = wrong + ((early_2 gt vl/2) ne 1) + ((late_2 gt vl/2) ne 1)
let decision_2 = late_2 gt vl/2
let sample_error_mv_2 = 1000*(sampled_2 - held_2)
meas tran tst_3 when v(st)=0.5 rise=4
meas tran sampled_3 find dsample at=$&tst_3
meas tran held_3 find dha at=$&tst_3
meas tran early_3 find v(out) at=1065n
meas tran late_3 find v(out) at=1215n
let wrong = wrong + ((early_3 gt vl/2) ne 0) + ((late_3 gt vl/2) ne 0)
let decision_3 = late_3 gt vl/2
let sample_error_mv_3 = 1000*(sampled_3 - held_3)
meas tran tst_4 when v(st)=0.5 rise=5
meas tran sampled_4 find dsample at=$&tst_4
meas tran held_4 find dhb at=$&tst_4
meas tran early_4 find v(out) at=1365n
meas tran late_4 find v(out) at=1515n
let wrong = wrong + ((early_4 gt vl/2) ne 1) + ((late_4 gt vl/2) ne 1)
let decision_4 = late_4 gt vl/2
let sample_error_mv_4 = 1000*(sampled_4 - held_4)
meas tran tst_5 when v(st)=0.5 rise=6
meas tran sampled_5 find dsample at=$&tst_5
meas tran held_5 find dha at=$&tst_5
meas tran early_5 find v(out) at=1665n
meas tran late_5 find v(out) at=1815n
let wrong = wrong + ((early_5 gt vl/2) ne 0) + ((late_5 gt vl/2) ne 0)
let decision_5 = late_5 gt vl/2
let sample_error_mv_5 = 1000*(sampled_5 - held_5)
meas tran tst_6 when v(st)=0.5 rise=7
meas tran sampled_6 find dsample at=$&tst_6
meas tran held_6 find dhb at=$&tst_6
meas tran early_6 find v(out) at=1965n
meas tran late_6 find v(out) at=2115n
let wrong = wrong + ((early_6 gt vl/2) ne 1) + ((late_6 gt vl/2) ne 1)
let decision_6 = late_6 gt vl/2
let sample_error_mv_6 = 1000*(sampled_6 - held_6)
meas tran tst_7 when v(st)=0.5 rise=8
meas tran sampled_7 find dsample at=$&tst_7
meas tran held_7 find dha at=$&tst_7
meas tran early_7 find v(out) at=2265n
meas tran late_7 find v(out) at=2415n
let wrong = wrong + ((early_7 gt vl/2) ne 1) + ((late_7 gt vl/2) ne 1)
let decision_7 = late_7 gt vl/2
let sample_error_mv_7 = 1000*(sampled_7 - held_7)
meas tran tst_8 when v(st)=0.5 rise=9
meas tran sampled_8 find dsample at=$&tst_8
meas tran held_8 find dhb at=$&tst_8
meas tran early_8 find v(out) at=2565n
meas tran late_8 find v(out) at=2715n
let wrong = wrong + ((early_8 gt vl/2) ne 0) + ((late_8 gt vl/2) ne 0)
let decision_8 = late_8 gt vl/2
let sample_error_mv_8 = 1000*(sampled_8 - held_8)
echo
print decision_0 sample_error_mv_0
print decision_1 sample_error_mv_1
print decision_2 sample_error_mv_2
print decision_3 sample_error_mv_3
print decision_4 sample_error_mv_4
print decision_5 sample_error_mv_5
print decision_6 sample_error_mv_6
print decision_7 sample_error_mv_7
print decision_8 sample_error_mv_8
print wrong
.endc
.end
