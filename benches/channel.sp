* channel: stepped input across every range boundary
* ------------------------------------------------------------------------------
* One frame a level at 0.7 and 1.3 times each boundary, in rising steps at
* the frame boundaries, then 36 uA for two frames, a full-scale fall in the
* middle of a frame, which the second full frame after it judges, a
* full-scale rise and a 45 uA overload. The first level fills the three
* frames after the release that are never marked valid, and the fourth.

.include $ROOT/benches/common/fixture.sp
.include $ROOT/circuits/qie_channel.sp
.include $ROOT/sim/qie_seq_cosim.sp
.include sg13g2_stdcell.spice
.include $ROOT/benches/common/calcap.sp

* power-down released once, after the power-up hold
vpd pd_src 0 pwl(0 {vddd} {release} {vddd} {release+2n} 0)

* input levels, up with the supplies by 120 ns, then stepped 12.5 ns after
* the frame boundaries, once the banks have swapped, with 5 ns edges
isrc isense 0 pwl(
+ 0                 0
+ 120n              30n
+ {frame0+4.0125u}  30n      {frame0+4.0175u}  1.036u
+ {frame0+5.0125u}  1.036u   {frame0+5.0175u}  1.924u
+ {frame0+6.0125u}  1.924u   {frame0+6.0175u}  3.108u
+ {frame0+7.0125u}  3.108u   {frame0+7.0175u}  5.772u
+ {frame0+8.0125u}  5.772u   {frame0+8.0175u}  9.31u
+ {frame0+9.0125u}  9.31u    {frame0+9.0175u}  17.29u
+ {frame0+10.0125u} 17.29u   {frame0+10.0175u} 36u
+ {frame0+12.5125u} 36u      {frame0+12.5175u} 30n
+ {frame0+15.0125u} 30n      {frame0+15.0175u} 36u
+ {frame0+16.0125u} 36u      {frame0+16.0175u} 45u )

.tran 10n {frame0+17.6u}

.control
set wr_singlescale
set wr_vecnames
save v(out) v(valid) v(code0) v(code1) i(vsense) v(vddd) v(cal)
run
wrdata channel.dat v(out) v(valid) v(code0) v(code1) i(vsense) v(vddd) v(cal)
rusage totiter time
.endc
.end
