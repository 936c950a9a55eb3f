* chargeloss: 100 ns pulse inside a frame and across a bank swap
* ------------------------------------------------------------------------------
* 10 uA for 100 ns in the middle of a frame, then centred on the frame boundary
* at 16.625 us, with zero input otherwise. The first pulse comes nine frames
* after the release from power-up, once the input loop has settled; the
* last two valid samples before it give the pedestal that the sums subtract.

.include $ROOT/benches/common/fixture.sp
.include $ROOT/circuits/qie_channel.sp
.include $ROOT/sim/qie_seq_cosim.sp
.include sg13g2_stdcell.spice
.include $ROOT/benches/common/calcap.sp

* Power-down released once, at 0.4925 us, so that the reset hold (19 ns
* fast to 59 ns slow) ends between the same two clock edges at every corner
* and frames start at 0.625 us + k us.
vpd pd_src 0 pwl(0 {vddd} 0.4925u {vddd} 0.4945u 0)

* two pulses, 5 ns edges
isrc isense 0 pwl(0 0 10.075u 0 10.080u 10u 10.175u 10u 10.180u 0
+ 16.575u 0 16.580u 10u 16.675u 10u 16.680u 0)

.control
set wr_singlescale
set wr_vecnames
save v(out) v(valid) v(code0) v(code1) i(vsense) v(vddd)
+ v(xchan.bank) v(xchan.h1a) v(xchan.h1b) v(cal)
tran 10n 22.6u
wrdata chargeloss.dat v(out) v(valid) v(code0) v(code1) i(vsense) v(vddd)
+ v(xchan.bank) v(xchan.h1a) v(xchan.h1b) v(cal)
rusage totiter time
.endc
.end
