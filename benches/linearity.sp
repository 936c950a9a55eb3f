* linearity: mantissa residual from a straight line
* ------------------------------------------------------------------------------
* For each range a lead-in level and five levels in equal rising steps, one
* frame each, from 1.2 times its lower boundary to 0.8 times its upper one
* (range 1 from 30 nA, range 2 to 0.78 times, so that the step into the next
* lead-in differs from its own, and range 4 to 36 uA). The ends keep clear of the
* boundaries as the corners move them. The 30 nA lead-in fills the three
* frames after the release that are never marked valid.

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
+ {frame0+3.0125u}  30n      {frame0+3.0175u}  260.8n
+ {frame0+4.0125u}  260.8n   {frame0+4.0175u}  491.6n
+ {frame0+5.0125u}  491.6n   {frame0+5.0175u}  722.4n
+ {frame0+6.0125u}  722.4n   {frame0+6.0175u}  953.2n
+ {frame0+7.0125u}  953.2n   {frame0+7.0175u}  1.184u
+ {frame0+8.0125u}  1.184u   {frame0+8.0175u}  1.3542u
+ {frame0+9.0125u}  1.3542u  {frame0+9.0175u}  1.776u
+ {frame0+10.0125u} 1.776u   {frame0+10.0175u} 2.1978u
+ {frame0+11.0125u} 2.1978u  {frame0+11.0175u} 2.6196u
+ {frame0+12.0125u} 2.6196u  {frame0+12.0175u} 3.0414u
+ {frame0+13.0125u} 3.0414u  {frame0+13.0175u} 3.4632u
+ {frame0+14.0125u} 3.4632u  {frame0+14.0175u} 4u
+ {frame0+15.0125u} 4u       {frame0+15.0175u} 5.328u
+ {frame0+16.0125u} 5.328u   {frame0+16.0175u} 6.656u
+ {frame0+17.0125u} 6.656u   {frame0+17.0175u} 7.984u
+ {frame0+18.0125u} 7.984u   {frame0+18.0175u} 9.312u
+ {frame0+19.0125u} 9.312u   {frame0+19.0175u} 10.64u
+ {frame0+20.0125u} 10.64u   {frame0+20.0175u} 10.95u
+ {frame0+21.0125u} 10.95u   {frame0+21.0175u} 15.96u
+ {frame0+22.0125u} 15.96u   {frame0+22.0175u} 20.97u
+ {frame0+23.0125u} 20.97u   {frame0+23.0175u} 25.98u
+ {frame0+24.0125u} 25.98u   {frame0+24.0175u} 30.99u
+ {frame0+25.0125u} 30.99u   {frame0+25.0175u} 36u )

.tran 10n {frame0+26.6u}

.control
set wr_singlescale
set wr_vecnames
save v(out) v(valid) v(code0) v(code1) i(vsense) v(vddd)
run
wrdata linearity.dat v(out) v(valid) v(code0) v(code1) i(vsense) v(vddd)
rusage totiter time
.endc
.end
