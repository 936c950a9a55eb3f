* codes: range code of 12 log-spaced DC currents
* ------------------------------------------------------------------------------
* 30 nA times 1.905^k for k = 0 to 11, one frame each, in rising steps at the
* frame boundaries. The first level fills the three frames after the release
* that are never marked valid, and the fourth.

.include $ROOT/benches/common/fixture.sp
.include $ROOT/circuits/qie_channel.sp
.include $ROOT/sim/qie_seq_cosim.sp
.include sg13g2_stdcell.spice

* power-down released once, after the power-up hold
vpd pd_src 0 pwl(0 {vddd} {release} {vddd} {release+2n} 0)

* input levels, up with the supplies by 120 ns, then stepped 12.5 ns after
* the frame boundaries, once the banks have swapped, with 5 ns edges
isrc isense 0 pwl(
+ 0                 0
+ 120n              30n
+ {frame0+4.0125u}  30n      {frame0+4.0175u}  57.15n
+ {frame0+5.0125u}  57.15n   {frame0+5.0175u}  108.9n
+ {frame0+6.0125u}  108.9n   {frame0+6.0175u}  207.4n
+ {frame0+7.0125u}  207.4n   {frame0+7.0175u}  395.1n
+ {frame0+8.0125u}  395.1n   {frame0+8.0175u}  752.7n
+ {frame0+9.0125u}  752.7n   {frame0+9.0175u}  1.4338u
+ {frame0+10.0125u} 1.4338u  {frame0+10.0175u} 2.7314u
+ {frame0+11.0125u} 2.7314u  {frame0+11.0175u} 5.2033u
+ {frame0+12.0125u} 5.2033u  {frame0+12.0175u} 9.9123u
+ {frame0+13.0125u} 9.9123u  {frame0+13.0175u} 18.883u
+ {frame0+14.0125u} 18.883u  {frame0+14.0175u} 35.972u )

.tran 10n {frame0+15.6u}

.control
set wr_singlescale
set wr_vecnames
save v(out) v(valid) v(code0) v(code1) i(vsense) v(vddd)
run
wrdata codes.dat v(out) v(valid) v(code0) v(code1) i(vsense) v(vddd)
rusage totiter time
.endc
.end
