* wake: power-down release to the first clean sample
* ------------------------------------------------------------------------------
* Zero input. The first release follows power-down from power-up, with the
* zero capacitor preset from the replica, and gives the settled pedestal
* once the input loop has settled. The second follows 3.4 us of power-down,
* the third comes a few clocks after the sleep latch set, a third of a clock
* later in phase.

.include $ROOT/benches/common/fixture.sp
.include $ROOT/circuits/qie_channel.sp
.include $ROOT/sim/qie_seq_cosim.sp
.include sg13g2_stdcell.spice

* releases at 2.635, 16.135 and 22.471 us; requests at 12.225 and 22.025 us,
* each acted on at the end of its frame. The first release waits out t_PU
* (2.5 us) after the supplies reach their levels at 0.12 us.
vpd pd_src 0 pwl(0 {vddd} 2.635u {vddd} 2.637u 0 12.225u 0 12.227u {vddd}
+ 16.135u {vddd} 16.137u 0 22.025u 0 22.027u {vddd} 22.471u {vddd} 22.473u 0)

isrc isense 0 0

.control
set wr_singlescale
set wr_vecnames
save v(out) v(valid) v(code0) v(code1) i(vsense) v(vddd) v(vrst) v(pd) v(xchan.bank)
tran 10n 27.525u
wrdata wake.dat v(out) v(valid) v(code0) v(code1) i(vsense) v(vddd) v(vrst) v(pd) v(xchan.bank)
rusage totiter time
.endc
.end
