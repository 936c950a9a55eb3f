* channel: stepped input across every range boundary
* ------------------------------------------------------------------------------
* Levels of 3 us at 0.7 and 1.3 times each boundary, both ends of the input
* range, a full-scale fall and rise and a 45 uA overload.

.include $ROOT/benches/common/fixture.sp
.include $ROOT/circuits/qie_channel.sp
.include $ROOT/sim/qie_seq_cosim.sp
.include sg13g2_stdcell.spice

* power-down released once, at 0.51 us
vpd pd_src 0 pwl(0 {vddd} 0.51u {vddd} 0.512u 0)

* input levels, 5 ns edges
isrc isense 0 pwl(
+ 0      30n
+ 6.000u 30n    6.005u 1.036u
+ 9.000u 1.036u 9.005u 1.924u
+ 12.00u 1.924u 12.005u 3.108u
+ 15.00u 3.108u 15.005u 5.772u
+ 18.00u 5.772u 18.005u 9.31u
+ 21.00u 9.31u  21.005u 17.29u
+ 24.00u 17.29u 24.005u 36u
+ 27.00u 36u    27.005u 30n
+ 30.00u 30n    30.005u 36u
+ 33.00u 36u    33.005u 45u
+ 38u    45u )

.control
set wr_singlescale
set wr_vecnames
save v(out) v(valid) v(code0) v(code1) i(vsense) v(vddd)
tran 10n 38u
wrdata channel.dat v(out) v(valid) v(code0) v(code1) i(vsense) v(vddd)
rusage totiter cputime
.endc
.end
