* gain: slope of each range against its weight
* ------------------------------------------------------------------------------
* Five levels, two frames each: 30% of range 1's full scale, then 80% of each
* range's. Every level below a range's full scale is also read on that range's
* held bank, so each range gets its 30% and 80% points from four steps.

.include $ROOT/benches/common/fixture.sp
.include $ROOT/circuits/qie_channel.sp
.include $ROOT/sim/qie_seq_cosim.sp
.include sg13g2_stdcell.spice

* power-down released once, at 0.51 us; frames then start at 0.625 us + k us
vpd pd_src 0 pwl(0 {vddd} 0.51u {vddd} 0.512u 0)

* input levels, up with the supplies by 120 ns, then stepped in the middle
* of a frame with 5 ns edges
isrc isense 0 pwl(
+ 0        0
+ 120n     0.4183u
+ 4.125u 0.4183u  4.130u 1.116u
+ 6.125u 1.116u   6.130u 3.49u
+ 8.125u 3.49u    8.130u 10.62u
+ 10.125u 10.62u   10.130u 32u )

.control
set wr_singlescale
set wr_vecnames
save v(out) v(valid) v(code0) v(code1) i(vsense) v(vddd) v(xchan.bank)
+ v(xchan.h1a) v(xchan.h1b) v(xchan.h2a) v(xchan.h2b) v(xchan.h3a) v(xchan.h3b) v(xchan.h4a) v(xchan.h4b)
tran 10n 12.6u
wrdata gain.dat v(out) v(valid) v(code0) v(code1) i(vsense) v(vddd) v(xchan.bank)
+ v(xchan.h1a) v(xchan.h1b) v(xchan.h2a) v(xchan.h2b) v(xchan.h3a) v(xchan.h3b) v(xchan.h4a) v(xchan.h4b)
rusage totiter cputime
.endc
.end
