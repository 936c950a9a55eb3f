* gain: slope of each range against its weight
* ------------------------------------------------------------------------------
* Three levels a range near 30%, 55% and 80% of its full scale, one frame
* each, in equal rising steps at the frame boundaries. The 30% level of range 1
* fills the eight frames after the release from power-up, while the input
* loop settles from its discharged zero capacitor.

.include $ROOT/benches/common/fixture.sp
.include $ROOT/circuits/qie_channel.sp
.include $ROOT/sim/qie_seq_cosim.sp
.include sg13g2_stdcell.spice

* power-down released once, at 0.51 us; frames then start at 0.625 us + k us
vpd pd_src 0 pwl(0 {vddd} 0.51u {vddd} 0.512u 0)

* input levels, up with the supplies by 120 ns, then stepped 12.5 ns after
* the frame boundaries, once the banks have swapped, with 5 ns edges
isrc isense 0 pwl(
+ 0        0
+ 120n     444n
+ 8.6375u 444n    8.6425u 814n
+ 9.6375u 814n    9.6425u 1.184u
+ 10.6375u 1.184u  10.6425u 1.332u
+ 11.6375u 1.332u  11.6425u 2.442u
+ 12.6375u 2.442u  12.6425u 3.552u
+ 13.6375u 3.552u  13.6425u 3.99u
+ 14.6375u 3.99u   14.6425u 7.315u
+ 15.6375u 7.315u  15.6425u 10.64u
+ 16.6375u 10.64u 16.6425u 12u
+ 17.6375u 12u    17.6425u 22u
+ 18.6375u 22u    18.6425u 32u )

.control
set wr_singlescale
set wr_vecnames
save v(out) v(valid) v(code0) v(code1) i(vsense) v(vddd) v(xchan.bank)
+ v(xchan.h1a) v(xchan.h1b) v(xchan.h2a) v(xchan.h2b) v(xchan.h3a) v(xchan.h3b) v(xchan.h4a) v(xchan.h4b)
tran 10n 20.6u
wrdata gain.dat v(out) v(valid) v(code0) v(code1) i(vsense) v(vddd) v(xchan.bank)
+ v(xchan.h1a) v(xchan.h1b) v(xchan.h2a) v(xchan.h2b) v(xchan.h3a) v(xchan.h3b) v(xchan.h4a) v(xchan.h4b)
rusage totiter time
.endc
.end
