* wake: power-down release to the first clean sample
* ------------------------------------------------------------------------------
* Zero input. The first release follows power-down from power-up, with the
* zero capacitor discharged, and gives the settled pedestal once the input
* loop has settled. The second follows 3.4 us of power-down, the third comes
* a few clocks after the sleep latch set, a third of a clock later in phase.

.include $ROOT/benches/common/fixture.sp
.include $ROOT/circuits/qie_channel.sp
.include $ROOT/sim/qie_seq_cosim.sp
.include sg13g2_stdcell.spice

* releases at 0.51, 14.01 and 20.346 us; requests at 10.1 and 19.9 us, each
* acted on at the end of its frame
vpd pd_src 0 pwl(0 {vddd} 0.510u {vddd} 0.512u 0 10.100u 0 10.102u {vddd}
+ 14.010u {vddd} 14.012u 0 19.900u 0 19.902u {vddd} 20.346u {vddd} 20.348u 0)

isrc isense 0 0

.control
set wr_singlescale
set wr_vecnames
save v(out) v(valid) v(code0) v(code1) i(vsense) v(vddd) v(vrst) v(pd) v(xchan.bank)
tran 10n 25.4u
wrdata wake.dat v(out) v(valid) v(code0) v(code1) i(vsense) v(vddd) v(vrst) v(pd) v(xchan.bank)
rusage totiter time
.endc
.end
