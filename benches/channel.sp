* channel: stepped input across every range boundary
* ------------------------------------------------------------------------------
* Levels of 3 us at 0.7 and 1.3 times each boundary, both ends of the input
* range, a full-scale fall and rise and a 45 uA overload. Each step comes in
* the middle of a frame, so the second full frame after it ends 0.5 us before
* the next step.

.include $ROOT/benches/common/fixture.sp
.include $ROOT/circuits/qie_channel.sp
.include $ROOT/sim/qie_seq_cosim.sp
.include sg13g2_stdcell.spice

* power-down released once, at 0.51 us; frames then start at 0.625 us + k us
vpd pd_src 0 pwl(0 {vddd} 0.51u {vddd} 0.512u 0)

* input levels, up with the supplies by 120 ns, then 5 ns edges
isrc isense 0 pwl(
+ 0        0
+ 120n     30n
+ 4.125u 30n      4.130u 1.036u
+ 7.125u 1.036u   7.130u 1.924u
+ 10.125u 1.924u   10.130u 3.108u
+ 13.125u 3.108u   13.130u 5.772u
+ 16.125u 5.772u   16.130u 9.31u
+ 19.125u 9.31u    19.130u 17.29u
+ 22.125u 17.29u   22.130u 36u
+ 25.125u 36u      25.130u 30n
+ 28.125u 30n      28.130u 36u
+ 31.125u 36u      31.130u 45u )

.control
set wr_singlescale
set wr_vecnames
save v(out) v(valid) v(code0) v(code1) i(vsense) v(vddd)
tran 10n 34.8u
wrdata channel.dat v(out) v(valid) v(code0) v(code1) i(vsense) v(vddd)
rusage totiter cputime
.endc
.end
