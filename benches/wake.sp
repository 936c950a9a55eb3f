* wake: power-down release to the first clean sample
* ------------------------------------------------------------------------------
* Zero input. The first release follows power-down from the start with the
* zero capacitor discharged; the second comes at another clock phase. The
* sequencer runs as RTL under d_cosim: its cell netlist alone costs 85 CPU
* seconds a simulated microsecond, and the power and pdcurrent benches carry
* it instead.

.include $ROOT/benches/common/fixture.sp
.include $ROOT/circuits/qie_channel.sp
.include $ROOT/sim/qie_seq_cosim.sp
.include sg13g2_stdcell.spice

* releases at 1.010 us and 16.541 us, power-down requested again at 14 us
vpd pd_src 0 pwl(0 {vddd} 1.010u {vddd} 1.012u 0 14u 0 14.002u {vddd}
+ 16.541u {vddd} 16.543u 0)

isrc isense 0 0

.control
set wr_singlescale
set wr_vecnames
save v(out) v(valid) v(code0) v(code1) i(vsense) v(vddd) v(vrst) v(pd)
tran 10n 22u
wrdata wake.dat v(out) v(valid) v(code0) v(code1) i(vsense) v(vddd) v(vrst) v(pd)
rusage totiter cputime
.endc
.end
