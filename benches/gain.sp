* gain: slope of each range against its weight
* ------------------------------------------------------------------------------
* Two levels in each range, at 30% and 80% of its span, two frames each.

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
+ 6.125u 1.116u   6.130u 2.285u
+ 8.125u 2.285u   8.130u 3.77u
+ 10.125u 3.77u    10.130u 7.035u
+ 12.125u 7.035u   12.130u 11.49u
+ 14.125u 11.49u   14.130u 21.29u
+ 16.125u 21.29u   16.130u 34.65u )

.control
set wr_singlescale
set wr_vecnames
save v(out) v(valid) v(code0) v(code1) i(vsense) v(vddd)
tran 10n 18.6u
wrdata gain.dat v(out) v(valid) v(code0) v(code1) i(vsense) v(vddd)
rusage totiter cputime
.endc
.end
