* gain: slope of each range against its weight
* ------------------------------------------------------------------------------
* Three levels a range in equal rising steps, one frame each, the last two
* near 55% and 80% of its full scale. The top level of each range is the first
* of the next, which is still linear there. Range 1 starts at 30% of its full
* scale in the three frames after the release that are never marked valid, and
* its judged levels take the fourth and fifth.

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
+ 120n              444n
+ {frame0+3.0125u}  444n    {frame0+3.0175u}  814n
+ {frame0+4.0125u}  814n    {frame0+4.0175u}  1.184u
+ {frame0+5.0125u}  1.184u  {frame0+5.0175u}  2.442u
+ {frame0+6.0125u}  2.442u  {frame0+6.0175u}  3.7u
+ {frame0+7.0125u}  3.7u    {frame0+7.0175u}  7.3u
+ {frame0+8.0125u}  7.3u    {frame0+8.0175u}  10.9u
+ {frame0+9.0125u}  10.9u   {frame0+9.0175u}  22u
+ {frame0+10.0125u} 22u     {frame0+10.0175u} 33.1u )

.tran 10n {frame0+11.6u}

.control
set wr_singlescale
set wr_vecnames
save v(out) v(valid) v(code0) v(code1) i(vsense) v(vddd) v(xchan.bank)
+ v(xchan.h1a) v(xchan.h1b) v(xchan.h2a) v(xchan.h2b) v(xchan.h3a) v(xchan.h3b) v(xchan.h4a) v(xchan.h4b)
run
wrdata gain.dat v(out) v(valid) v(code0) v(code1) i(vsense) v(vddd) v(xchan.bank)
+ v(xchan.h1a) v(xchan.h1b) v(xchan.h2a) v(xchan.h2b) v(xchan.h3a) v(xchan.h3b) v(xchan.h4a) v(xchan.h4b)
rusage totiter time
.endc
.end
