* chargeloss: 100 ns pulse inside a frame and across a bank swap
* ------------------------------------------------------------------------------
* 10 uA for 100 ns in the middle of the sixth frame after the release, then
* centred on the boundary between the twelfth and thirteenth, with zero input
* otherwise. The fourth and fifth frames, the first marked valid, give the
* pedestal that the sums subtract.

.include $ROOT/benches/common/fixture.sp
.include $ROOT/circuits/qie_channel.sp
.include $ROOT/sim/qie_seq_cosim.sp
.include sg13g2_stdcell.spice
.include $ROOT/benches/common/calcap.sp

* power-down released once, after the power-up hold
vpd pd_src 0 pwl(0 {vddd} {release} {vddd} {release+2n} 0)

* two pulses, 5 ns edges
isrc isense 0 pwl(0 0
+ {frame0+5.45u}  0   {frame0+5.455u}  10u {frame0+5.55u}   10u {frame0+5.555u}  0
+ {frame0+11.95u} 0   {frame0+11.955u} 10u {frame0+12.05u}  10u {frame0+12.055u} 0)

.tran 10n {frame0+17.6u}

.control
set wr_singlescale
set wr_vecnames
save v(out) v(valid) v(code0) v(code1) i(vsense) v(vddd)
+ v(xchan.bank) v(xchan.h1a) v(xchan.h1b) v(cal)
run
wrdata chargeloss.dat v(out) v(valid) v(code0) v(code1) i(vsense) v(vddd)
+ v(xchan.bank) v(xchan.h1a) v(xchan.h1b) v(cal)
rusage totiter time
.endc
.end
