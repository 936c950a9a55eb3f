* linearity: mantissa residual from a straight line
* ------------------------------------------------------------------------------
* For each range a lead-in level and five levels in equal rising steps, one
* frame each, from 1.2 times its lower boundary to 0.8 times its upper one
* (range 1 from 30 nA, range 2 to 0.78 times, so that the step into the next
* lead-in differs from its own, and range 4 to 36 uA). The ends keep clear of the
* boundaries as the corners move them. The 30 nA lead-in fills the eight
* frames after the release from power-up, while the input loop settles.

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
+ 8.6375u 30n      8.6425u 260.8n
+ 9.6375u 260.8n   9.6425u 491.6n
+ 10.6375u 491.6n   10.6425u 722.4n
+ 11.6375u 722.4n   11.6425u 953.2n
+ 12.6375u 953.2n   12.6425u 1.184u
+ 13.6375u 1.184u   13.6425u 1.3542u
+ 14.6375u 1.3542u  14.6425u 1.776u
+ 15.6375u 1.776u   15.6425u 2.1978u
+ 16.6375u 2.1978u  16.6425u 2.6196u
+ 17.6375u 2.6196u  17.6425u 3.0414u
+ 18.6375u 3.0414u  18.6425u 3.4632u
+ 19.6375u 3.4632u  19.6425u 4u
+ 20.6375u 4u       20.6425u 5.328u
+ 21.6375u 5.328u   21.6425u 6.656u
+ 22.6375u 6.656u   22.6425u 7.984u
+ 23.6375u 7.984u   23.6425u 9.312u
+ 24.6375u 9.312u   24.6425u 10.64u
+ 25.6375u 10.64u   25.6425u 10.95u
+ 26.6375u 10.95u   26.6425u 15.96u
+ 27.6375u 15.96u   27.6425u 20.97u
+ 28.6375u 20.97u   28.6425u 25.98u
+ 29.6375u 25.98u   29.6425u 30.99u
+ 30.6375u 30.99u   30.6425u 36u )

.control
set wr_singlescale
set wr_vecnames
save v(out) v(valid) v(code0) v(code1) i(vsense) v(vddd)
tran 10n 32.6u
wrdata linearity.dat v(out) v(valid) v(code0) v(code1) i(vsense) v(vddd)
rusage totiter time
.endc
.end
