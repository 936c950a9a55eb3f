* linearity: mantissa residual from a straight line
* ------------------------------------------------------------------------------
* Six levels in each range from 10% to 95% of its span (range 4 to 36 uA).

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
+ 120n     0.1394u
+ 4.125u 0.1394u  4.130u 0.3765u
+ 6.125u 0.3765u  6.130u 0.6136u
+ 8.125u 0.6136u  8.130u 0.8506u
+ 10.125u 0.8506u  10.130u 1.088u
+ 12.125u 1.088u   12.130u 1.325u
+ 14.125u 1.325u   14.130u 1.691u
+ 16.125u 1.691u   16.130u 2.196u
+ 18.125u 2.196u   18.130u 2.701u
+ 20.125u 2.701u   20.130u 3.205u
+ 22.125u 3.205u   22.130u 3.71u
+ 24.125u 3.71u    24.130u 4.215u
+ 26.125u 4.215u   26.130u 5.254u
+ 28.125u 5.254u   28.130u 6.768u
+ 30.125u 6.768u   30.130u 8.282u
+ 32.125u 8.282u   32.130u 9.796u
+ 34.125u 9.796u   34.130u 11.31u
+ 36.125u 11.31u   36.130u 12.82u
+ 38.125u 12.82u   38.130u 15.54u
+ 40.125u 15.54u   40.130u 19.41u
+ 42.125u 19.41u   42.130u 23.27u
+ 44.125u 23.27u   44.130u 27.14u
+ 46.125u 27.14u   46.130u 31u
+ 48.125u 31u      48.130u 34.86u )

.control
set wr_singlescale
set wr_vecnames
save v(out) v(valid) v(code0) v(code1) i(vsense) v(vddd)
tran 10n 50.6u
wrdata linearity.dat v(out) v(valid) v(code0) v(code1) i(vsense) v(vddd)
rusage totiter cputime
.endc
.end
