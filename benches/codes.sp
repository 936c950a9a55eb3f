* codes: range code of 12 log-spaced DC currents
* ------------------------------------------------------------------------------
* 30 nA times 1.905^k for k = 0 to 11, two frames each.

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
+ 120n     30n
+ 4.125u 30n      4.130u 57.15n
+ 6.125u 57.15n   6.130u 108.9n
+ 8.125u 108.9n   8.130u 207.4n
+ 10.125u 207.4n   10.130u 395.1n
+ 12.125u 395.1n   12.130u 752.6n
+ 14.125u 752.6n   14.130u 1.434u
+ 16.125u 1.434u   16.130u 2.731u
+ 18.125u 2.731u   18.130u 5.203u
+ 20.125u 5.203u   20.130u 9.912u
+ 22.125u 9.912u   22.130u 18.88u
+ 24.125u 18.88u   24.130u 35.97u )

.control
set wr_singlescale
set wr_vecnames
save v(out) v(valid) v(code0) v(code1) i(vsense) v(vddd)
tran 10n 26.6u
wrdata codes.dat v(out) v(valid) v(code0) v(code1) i(vsense) v(vddd)
rusage totiter cputime
.endc
.end
