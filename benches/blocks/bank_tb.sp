* bank_tb: qie_bank integration and charge kept across a swap
* ---------------------------------------------------------------
* bank_tb.sp    qie_bank integration and swap loss bench
* ---------------------------------------------------------------

.include sg13g2_stdcell.spice
.include $ROOT/circuits/qie_drv.sp
.include $ROOT/circuits/qie_bank.sp
.option method=gear reltol=1e-4
.param iin=1.5u

* ---------------------------------------------------------------
* supplies and references
* ---------------------------------------------------------------
vvdd     vdd     0   {vdd}
vvddd    vddd    0   {vddd}
vvss     vss     0   0
vvrst    vrst_s  0   2.45
rvrst    vrst_s  vrst 200

* ---------------------------------------------------------------
* range bus
* ---------------------------------------------------------------
* constant cascode current, and the bus load that split_tb measures
* (25 fF) with 8 fF of wire
ibus     bus     0   {iin}
cbus     bus     0   33f

* ---------------------------------------------------------------
* sequencer outputs through kit buffers
* ---------------------------------------------------------------
* 500 ns frames: A integrates, then B, then A again. Both banks are
* reset at start, and A again late in its held frame.
vbank    bank_s  0   pwl(0 0 540n 0 540.2n {vddd} 1040n {vddd} 1040.2n 0)
vrsta    rsta_s  0   pwl(0 {vddd} 30n {vddd} 30.2n 0 900n 0 900.2n {vddd} 962.5n {vddd} 962.7n 0)
vrstb    rstb_s  0   pwl(0 {vddd} 30n {vddd} 30.2n 0)
xbbank   bank    bank_s  vddd vss sg13g2_buf_1
xbrsta   rst_a   rsta_s  vddd vss sg13g2_buf_1
xbrstb   rst_b   rstb_s  vddd vss sg13g2_buf_1
xblow    low     vss     vddd vss sg13g2_buf_1
xdrv bank low low low low rst_a rst_b low low low low low low low low
+ ia ia_b ib ib_b ra_b rb_b sa sa_b sb sb_b st pre_b m0 m0_b m1 m1_b m2 m2_b
+ m3 m3_b m4 m4_b m5 m5_b m6 m6_b m7 m7_b vss vdd vddd vss qie_drv

* ---------------------------------------------------------------
* bank under test and three more on the same drivers
* ---------------------------------------------------------------
xbank    bus ha hb ia ia_b ib ib_b ra_b rb_b vrst vdd vss qie_bank
xload2   vrst l2a l2b ia ia_b ib ib_b ra_b rb_b vrst vdd vss qie_bank
xload3   vrst l3a l3b ia ia_b ib ib_b ra_b rb_b vrst vdd vss qie_bank
xload4   vrst l4a l4b ia ia_b ib ib_b ra_b rb_b vrst vdd vss qie_bank

* ---------------------------------------------------------------
* integration and swap
* ---------------------------------------------------------------
.control
set num_threads=1
tran 0.1n 1100n
* slope of bank A in mid-frame gives the capacitance seen by the bus
let iin = 1.5e-6
let cbus = 33e-15
meas tran va1 find v(ha) at=150n
meas tran va2 find v(ha) at=450n
meas tran ra_start find v(ha) at=39n
meas tran ra_end find v(ha) at=560n
meas tran rb_start find v(hb) at=539n
meas tran rb_end find v(hb) at=1060n
meas tran bus_start find v(bus) at=39n
meas tran bus_end find v(bus) at=1060n
meas tran reset_a find v(ha) at=1000n
meas tran reset_late find v(ha) at=960n
meas tran bus_min min v(bus) from=538n to=545n
let slope = (va1 - va2)/300e-9
let ctotal_pf = 1e12*iin/slope
let cbank = iin/slope - cbus
let held_a_mv = 1000*(ra_start - ra_end)
let held_b_mv = 1000*(rb_start - rb_end)
* charge kept over two frames and three swaps, against the charge fed in
let kept = cbank*(ra_start - ra_end + rb_start - rb_end) + cbus*(bus_start - bus_end)
let charge_loss_pct = 100*(1 - kept/(iin*1e-6))
let reset_error_mv = 1000*(reset_a - 2.45)
let reset_settle_mv = 1000*(reset_late - 2.45)
print ctotal_pf held_a_mv held_b_mv charge_loss_pct reset_error_mv reset_settle_mv
.endc
.end
