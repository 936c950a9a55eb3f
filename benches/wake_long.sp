* wake_long: release after a power-down long enough for every node to settle
* ------------------------------------------------------------------------------
* Zero input. The run starts from the operating point with the supplies up, pd
* high and the sleep latch set, which is where a power-down of a second or
* more ends: every node left floating in power-down sits at its leakage
* level. pd is released once, and the release runs for twelve frames, whose
* samples from 7 us on give each bank's settled pedestal.

.include $ROOT/benches/common/fixture.sp
.include $ROOT/circuits/qie_channel.sp
.include $ROOT/sim/qie_seq_cosim.sp
.include sg13g2_stdcell.spice

.param up = 1

* ==============================================================================
* Release
* ==============================================================================
* Clock edges come at 0.3 ns + k x 62.5 ns, and the release comes 8 ns before
* one, as the first release of the wake bench does.

.param period = 62.5n
.param rel    = {0.3n + 8*period - 8n}
.csparam tstop = {rel + 8n + 2*period + 12.5u + 15n}
.csparam rel = {rel}

vpd pd_src 0 pwl(0 {vddd} {rel} {vddd} {rel + 2n} 0)

isrc isense 0 0

* The operating point asleep is fragile: with the extracted units at zero
* current and their self-heating on (design note 4.9), Newton's iteration at
* the fast corner ended on a NaN in their temperature limit under KLU in one
* state of the design and under Sparse in another (design note 3.39). It
* runs on KLU, as the other channel benches do.

* asleep at the operating point
.ic v(xchan.pdh)={vdd} v(xchan.pdh_b)=0

.control
set wr_singlescale
set wr_vecnames
save v(out) v(valid) v(code0) v(code1) i(vsense) v(vddd) v(vrst) v(pd) v(xchan.bank) v(xchan.rst_n) v(xchan.pre) v(xchan.xota.z)
tran 10n $&tstop
meas tran z_release_v find v(xchan.xota.z) at=$&rel
wrdata wake_long.dat v(out) v(valid) v(code0) v(code1) i(vsense) v(vddd) v(vrst) v(pd) v(xchan.bank) v(xchan.rst_n) v(xchan.pre)
rusage totiter time
.endc
.end
