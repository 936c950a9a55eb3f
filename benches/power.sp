* power: active power from both supplies at 36 uA
* ------------------------------------------------------------------------------
* Mean over three frames once the channel has settled. The sequencer runs as
* RTL under d_cosim behind kit buffers, because its cell netlist stops ngspice
* with a time step too small at a clock edge. Its flip-flops are budgeted at
* 0.01 mW and are not in this figure.

.include $ROOT/benches/common/fixture.sp
.include $ROOT/circuits/qie_channel.sp
.include $ROOT/sim/qie_seq_cosim.sp
.include sg13g2_stdcell.spice

vpd  pd_src 0 pwl(0 {vddd} 0.51u {vddd} 0.512u 0)
isrc isense 0 pwl(0 0 120n 36u)

.control
save i(vdd) i(vddd) v(vdd) v(vddd)
tran 10n 7.7u
let supply_power = -v(vdd)*i(vdd) - v(vddd)*i(vddd)
meas tran power_avg avg supply_power from=4.625u to=7.625u
let active_mw = power_avg*1e3
print active_mw
rusage totiter cputime
.endc
.end
