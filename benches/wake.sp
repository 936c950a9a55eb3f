* wake: power-down release to the first clean sample
* ------------------------------------------------------------------------------
* Zero input. pd stays high for the power-up hold after the supplies are up
* and is then released three times: first from power-up, then after a
* power-down of 1.5 us, then three clocks after the sleep latch sets. The last release runs
* for ten frames, and its samples from 5 us on give each bank's settled
* pedestal.

.include $ROOT/benches/common/fixture.sp
.include $ROOT/circuits/qie_channel.sp
.include $ROOT/sim/qie_seq_cosim.sp
.include sg13g2_stdcell.spice

* ==============================================================================
* Releases and requests
* ==============================================================================
* Clock edges come at 0.3 ns + k x 62.5 ns. The releases come 8, 16 and 3 ns
* before an edge, so that the reset hold (19 ns fast to 59 ns slow) ends
* between the same two edges at every corner. 16 ns before an edge is the
* worst of that span for wake-up: the first frame then starts 141 ns after
* the release. A request acts at the end of its frame, so the first two come
* just after the sample of frame 4 is read.

.param period = 62.5n
.param rel1   = {0.3n + period*ceil((120n + t_pu + 8n - 0.3n)/period) - 8n}
.param req1   = {rel1 + 4.75u}
.param rel2   = {rel1 + 8n + 2*period + 5u + 24*period - 16n}
.param req2   = {rel2 + 4.75u}
.param rel3   = {rel2 + 16n + 2*period + 5u + 3*period - 3n}
.csparam tstop = {rel3 + 3n + 2*period + 10.5u + 15n}

vpd pd_src 0 pwl(0 {vddd} {rel1} {vddd} {rel1 + 2n} 0 {req1} 0 {req1 + 2n} {vddd}
+ {rel2} {vddd} {rel2 + 2n} 0 {req2} 0 {req2 + 2n} {vddd} {rel3} {vddd} {rel3 + 2n} 0)

isrc isense 0 0

.control
set wr_singlescale
set wr_vecnames
save v(out) v(valid) v(code0) v(code1) i(vsense) v(vddd) v(vrst) v(pd) v(xchan.bank) v(xchan.rst_n) v(xchan.pre)
tran 10n $&tstop
wrdata wake.dat v(out) v(valid) v(code0) v(code1) i(vsense) v(vddd) v(vrst) v(pd) v(xchan.bank) v(xchan.rst_n) v(xchan.pre)
rusage totiter time
.endc
.end
