* sleep_tb: power-up, release and entry of qie_sleep with the drivers
* ---------------------------------------------------------------
* sleep_tb.sp    qie_sleep and qie_drv through power-down
* ---------------------------------------------------------------

.include sg13g2_stdcell.spice
.include $ROOT/circuits/qie_sleep.sp
.include $ROOT/circuits/qie_drv.sp
.option method=gear reltol=1e-4

* ---------------------------------------------------------------
* supplies and pd
* ---------------------------------------------------------------
* vdd ramps as in the channel fixture; pd is high from the start,
* released at 0.5 us and requested again at 0.9 us.
vvdd     vdd     0   pwl(0 0 20n 0 120n {vdd})
vvddd    vddd    0   {vddd}
vvss     vss     0   0
vbench   vbench  0   {vddd}
vpd      pd_s    0   pwl(0 {vddd} 500n {vddd} 501n 0 900n 0 901n {vddd})
xpd      pd      pd_s    vbench  vss sg13g2_buf_1

* ---------------------------------------------------------------
* sequencer stand-in on the rail
* ---------------------------------------------------------------
* pda = not (rst_n and run), as the sequencer gives it: high in reset,
* low while frames run, high again after the frame that ends at 1.0 us.
vrun     run_s   0   pwl(0 0 650n 0 651n {vddd} 1000n {vddd} 1001n 0)
xpda     pda     rst_n   run_s   vddl vss sg13g2_nand2_1
xlow     low     vss     vddl    vss  sg13g2_buf_1
xhigh    high    vddd    vddl    vss  sg13g2_buf_1
cseq     vddl    vss     1p

* ---------------------------------------------------------------
* blocks under test
* ---------------------------------------------------------------
xsleep   pd pda rst_n pdh pdh_b vddl vdd vddd vss qie_sleep
xdrv low low low low low high high low low low low low low low low
+ ia ia_b ib ib_b ra_b rb_b sa sa_b sb sb_b st pre_b m0 m0_b m1 m1_b m2 m2_b
+ m3 m3_b m4 m4_b m5 m5_b m6 m6_b m7 m7_b pdh vdd vddl vss qie_drv

* analog power-down pins and driver lines
cpdh     pdh     0   150f
cpdhb    pdh_b   0   150f
cwia     ia      0   50f
cwib     ib      0   50f
cwra     ra_b    0   120f
cwrb     rb_b    0   120f
cwst     st      0   140f

* ---------------------------------------------------------------
* measurements
* ---------------------------------------------------------------
.param half  = {vdd/2}
.param halfl = {vddd/2}
.meas tran up_pdh      find v(pdh)   at=450n
.meas tran up_vddl     find v(vddl)  at=450n
.meas tran up_ra_b     find v(ra_b)  at=450n
.meas tran up_ia       find v(ia)    at=450n
.meas tran up_st       find v(st)    at=450n
.meas tran rail_ns     trig v(pd) val=halfl fall=1 targ v(vddl) val={0.95*vddd} rise=1
.meas tran reset_ns    trig v(pd) val=halfl fall=1 targ v(rst_n) val=halfl rise=last
.meas tran awake_ra_b  find v(ra_b)  at=640n
.meas tran awake_pdh   find v(pdh)   at=640n
.meas tran run_pdh     find v(pdh)   at=990n
.meas tran entry_ns    trig at=1001n targ v(pdh) val=half rise=last
.meas tran down_vddl   find v(vddl)  at=1190n
.meas tran down_ra_b   find v(ra_b)  at=1190n
.meas tran down_rb_b   find v(rb_b)  at=1190n
.meas tran down_ia     find v(ia)    at=1190n
.meas tran down_ib     find v(ib)    at=1190n
.meas tran down_st     find v(st)    at=1190n
.meas tran down_sa     find v(sa)    at=1190n
.meas tran down_m0     find v(m0)    at=1190n
.meas tran down_preb   find v(pre_b) at=1190n
.meas tran leak_vdd    avg i(vvdd)   from=1400n to=1500n
.meas tran leak_vddd   avg i(vvddd)  from=1400n to=1500n

.control
set num_threads=1
tran 0.2n 1500n
.endc
.end
