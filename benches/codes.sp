* codes: range code of 12 log-spaced DC currents
* ------------------------------------------------------------------------------
* 30 nA times 1.905^k for k = 0 to 11, one frame each, in rising steps at the
* frame boundaries. The first level fills the eight frames after the
* release from power-up, while the input loop settles.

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
+ 120n     30n
+ 9.6375u 30n      9.6425u 57.15n
+ 10.6375u 57.15n   10.6425u 108.9n
+ 11.6375u 108.9n   11.6425u 207.4n
+ 12.6375u 207.4n   12.6425u 395.1n
+ 13.6375u 395.1n   13.6425u 752.7n
+ 14.6375u 752.7n   14.6425u 1.4338u
+ 15.6375u 1.4338u  15.6425u 2.7314u
+ 16.6375u 2.7314u 16.6425u 5.2033u
+ 17.6375u 5.2033u 17.6425u 9.9123u
+ 18.6375u 9.9123u 18.6425u 18.883u
+ 19.6375u 18.883u 19.6425u 35.972u )

.control
set wr_singlescale
set wr_vecnames
save v(out) v(valid) v(code0) v(code1) i(vsense) v(vddd)
tran 10n 21.6u
wrdata codes.dat v(out) v(valid) v(code0) v(code1) i(vsense) v(vddd)
rusage totiter time
.endc
.end
