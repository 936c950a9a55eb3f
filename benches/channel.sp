* channel: stepped input across every range boundary
* ------------------------------------------------------------------------------
* One frame a level at 0.7 and 1.3 times each boundary, in rising steps at
* the frame boundaries, then 36 uA for two frames, a full-scale fall in the
* middle of a frame, which the second full frame after it judges, a
* full-scale rise and a 45 uA overload. The first level fills the eight
* frames after the release from power-up, while the input loop settles.

.include $ROOT/benches/common/fixture.sp
.include $ROOT/circuits/qie_channel.sp
.include $ROOT/sim/qie_seq_cosim.sp
.include sg13g2_stdcell.spice
.include $ROOT/benches/common/calcap.sp

* Power-down released once, at 0.4925 us, so that the reset hold (19 ns
* fast to 59 ns slow) ends between the same two clock edges at every corner
* and frames start at 0.625 us + k us.
vpd pd_src 0 pwl(0 {vddd} 0.4925u {vddd} 0.4945u 0)

* input levels, up with the supplies by 120 ns, then stepped 12.5 ns after
* the frame boundaries, once the banks have swapped, with 5 ns edges
isrc isense 0 pwl(
+ 0        0
+ 120n     30n
+ 9.6375u 30n      9.6425u 1.036u
+ 10.6375u 1.036u   10.6425u 1.924u
+ 11.6375u 1.924u   11.6425u 3.108u
+ 12.6375u 3.108u   12.6425u 5.772u
+ 13.6375u 5.772u   13.6425u 9.31u
+ 14.6375u 9.31u    14.6425u 17.29u
+ 15.6375u 17.29u   15.6425u 36u
+ 17.1375u 36u     17.1425u 30n
+ 20.6375u 30n     20.6425u 36u
+ 21.6375u 36u     21.6425u 45u )

.control
set wr_singlescale
set wr_vecnames
save v(out) v(valid) v(code0) v(code1) i(vsense) v(vddd) v(cal)
tran 10n 23.6u
wrdata channel.dat v(out) v(valid) v(code0) v(code1) i(vsense) v(vddd) v(cal)
rusage totiter time
.endc
.end
