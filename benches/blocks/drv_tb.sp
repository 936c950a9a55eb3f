* drv_tb: bank phase gap and level-shifter delays of qie_drv
* ---------------------------------------------------------------
* drv_tb.sp    qie_drv gap and shifter delay bench
* ---------------------------------------------------------------

.include sg13g2_stdcell.spice
.include $ROOT/circuits/qie_drv.sp
.include $ROOT/circuits/qie_bank.sp
.option method=gear reltol=1e-4

* ---------------------------------------------------------------
* supplies and references
* ---------------------------------------------------------------
* vdd and the references ramp up as in the channel fixture, because the
* cross-coupled shifters leave no trivial operating point with vdd up.
vvdd     vdd     0   pwl(0 0 20n 0 120n {vdd})
vvddd    vddd    0   {vddd}
vvss     vss     0   0
vvrst    vrst_s  0   pwl(0 0 20n 0 120n 2.45)
rvrst    vrst_s  vrst 200
vbus     bus_s   0   pwl(0 0 20n 0 120n 1.85)

* ---------------------------------------------------------------
* sequencer outputs through kit buffers
* ---------------------------------------------------------------
vbank    bank_s  0   pulse(0 {vddd} 320n 0.2n 0.2n 100n 200n)
vsampa   sampa_s 0   pulse(0 {vddd} 340n 0.2n 0.2n 60n 200n)
vstrobe  strb_s  0   pulse(0 {vddd} 400n 0.2n 0.2n 40n 200n)
vrsta    rsta_s  0   pwl(0 {vddd} 310n {vddd} 310.2n 0 450n 0 450.2n {vddd} 490n {vddd} 490.2n 0)
vsel0    sel0_s  0   pulse(0 {vddd} 410n 0.2n 0.2n 60n 200n)
* Both banks are reset through the ramp, as the sleep latch holds them.
vrstb    rstb_s  0   pwl(0 {vddd} 310n {vddd} 310.2n 0)
xbbank   bank    bank_s  vddd vss sg13g2_buf_1
xbsampa  samp_a  sampa_s vddd vss sg13g2_buf_1
xbstrobe strobe  strb_s  vddd vss sg13g2_buf_1
xbrsta   rst_a   rsta_s  vddd vss sg13g2_buf_1
xbsel0   sel0    sel0_s  vddd vss sg13g2_buf_1
xbrstb   rst_b   rstb_s  vddd vss sg13g2_buf_1
xblow    low     vss     vddd vss sg13g2_buf_1

* ---------------------------------------------------------------
* driver under test
* ---------------------------------------------------------------
* awake: pdh low
xdrv bank samp_a low strobe low rst_a rst_b sel0 low low low low low low low
+ ia ia_b ib ib_b ra_b rb_b sa sa_b sb sb_b st pre_b m0 m0_b m1 m1_b m2 m2_b
+ m3 m3_b m4 m4_b m5 m5_b m6 m6_b m7 m7_b vss vdd vddd vss qie_drv

* ---------------------------------------------------------------
* loads
* ---------------------------------------------------------------
* four ranges of banks, each bus held near vthr through 2 kOhm
rbus1    bus_s   bus1 2k
rbus2    bus_s   bus2 2k
rbus3    bus_s   bus3 2k
rbus4    bus_s   bus4 2k
xbank1   bus1 h1a h1b ia ia_b ib ib_b ra_b rb_b vrst vdd vss qie_bank
xbank2   bus2 h2a h2b ia ia_b ib ib_b ra_b rb_b vrst vdd vss qie_bank
xbank3   bus3 h3a h3b ia ia_b ib ib_b ra_b rb_b vrst vdd vss qie_bank
xbank4   bus4 h4a h4b ia ia_b ib ib_b ra_b rb_b vrst vdd vss qie_bank

* estimated wire and gate loads of the other blocks
cwia     ia      0   50f
cwiab    ia_b    0   50f
cwib     ib      0   50f
cwibb    ib_b    0   50f
cwsa     sa      0   60f
cwsab    sa_b    0   60f
cwsb     sb      0   60f
cwsbb    sb_b    0   60f
cwst     st      0   140f
cwm0     m0      0   40f
cwm0b    m0_b    0   40f
cwpre    pre_b   0   40f

* ---------------------------------------------------------------
* measurements
* ---------------------------------------------------------------
.param half = {vdd/2}
.param halfl = {vddd/2}
.meas tran gap_ab trig v(ia) val=half fall=1 td=300n targ v(ib) val=half rise=1 td=300n
.meas tran gap_ba trig v(ib) val=half fall=1 td=300n targ v(ia) val=half rise=1 td=300n
.meas tran tg_gap_ab trig v(ia) val=half fall=1 td=300n targ v(ib_b) val=half fall=1 td=300n
.meas tran tg_gap_ba trig v(ib) val=half fall=1 td=300n targ v(ia_b) val=half fall=1 td=300n
.meas tran bank_to_ia trig v(bank) val=halfl rise=1 td=300n targ v(ia) val=half fall=1 td=300n
.meas tran st_rise trig v(strobe) val=halfl rise=1 td=300n targ v(st) val=half rise=1 td=300n
.meas tran st_fall trig v(strobe) val=halfl fall=1 td=300n targ v(st) val=half fall=1 td=300n
.meas tran sa_fall trig v(samp_a) val=halfl fall=1 td=300n targ v(sa) val=half fall=1 td=300n
.meas tran sa_rise trig v(samp_a) val=halfl rise=1 td=300n targ v(sa) val=half rise=1 td=300n
.meas tran sa_to_st trig v(sa) val=half fall=1 td=300n targ v(st) val=half rise=1 td=300n
.meas tran sab_to_st trig v(sa_b) val=half rise=1 td=300n targ v(st) val=half rise=1 td=300n
.meas tran m0_rise trig v(sel0) val=halfl rise=1 td=300n targ v(m0) val=half rise=1 td=300n
.meas tran ra_fall trig v(rst_a) val=halfl rise=1 td=300n targ v(ra_b) val=half fall=1 td=300n
.meas tran ra_rise trig v(rst_a) val=halfl fall=1 td=300n targ v(ra_b) val=half rise=1 td=300n
.meas tran ivdd_avg avg i(vvdd) from=320n to=520n
.meas tran ivdd_idle avg i(vvdd) from=560n to=590n
.meas tran ivddd_idle avg i(vvddd) from=560n to=590n

.control
set num_threads=1
tran 0.1n 600n
.endc
.end
