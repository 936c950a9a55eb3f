* gain: slope of each range against its weight
* ------------------------------------------------------------------------------
* Three levels a range in equal rising steps, one frame each, the last two
* near 55% and 80% of its full scale. The top level of each range is the first
* of the next, which is still linear there. Range 1 starts at 30% of its full
* scale, which fills the eight frames after the release from power-up while
* the input loop settles from its discharged zero capacitor.

.include $ROOT/benches/common/fixture.sp
.include $ROOT/circuits/qie_channel.sp
.include $ROOT/sim/qie_seq_cosim.sp
.include sg13g2_stdcell.spice

* Power-down released once, at 0.4925 us, so that the reset hold (19 ns
* fast to 59 ns slow) ends between the same two clock edges at every corner
* and frames start at 0.625 us + k us.
vpd pd_src 0 pwl(0 {vddd} 0.4925u {vddd} 0.4945u 0)

* input levels, up with the supplies by 120 ns, then stepped 12.5 ns after
* the frame boundaries, once the banks have swapped, with 5 ns edges
isrc isense 0 pwl(
+ 0        0
+ 120n     444n
+ 8.6375u 444n    8.6425u 814n
+ 9.6375u 814n    9.6425u 1.184u
+ 10.6375u 1.184u 10.6425u 2.442u
+ 11.6375u 2.442u 11.6425u 3.7u
+ 12.6375u 3.7u   12.6425u 7.3u
+ 13.6375u 7.3u   13.6425u 10.9u
+ 14.6375u 10.9u  14.6425u 22u
+ 15.6375u 22u    15.6425u 33.1u )

.control
set wr_singlescale
set wr_vecnames
save v(out) v(valid) v(code0) v(code1) i(vsense) v(vddd) v(xchan.bank)
+ v(xchan.h1a) v(xchan.h1b) v(xchan.h2a) v(xchan.h2b) v(xchan.h3a) v(xchan.h3b) v(xchan.h4a) v(xchan.h4b)
tran 10n 17.6u
wrdata gain.dat v(out) v(valid) v(code0) v(code1) i(vsense) v(vddd) v(xchan.bank)
+ v(xchan.h1a) v(xchan.h1b) v(xchan.h2a) v(xchan.h2b) v(xchan.h3a) v(xchan.h3b) v(xchan.h4a) v(xchan.h4b)
rusage totiter time
.endc
.end
