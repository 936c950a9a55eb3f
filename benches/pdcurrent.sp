* pdcurrent: power-down current from both supplies
* ------------------------------------------------------------------------------
* Zero input, pd high and the clock running. The synthesised sequencer runs
* on the kit's transistors, so its leakage comes from the cells.

.include $ROOT/benches/common/fixture.sp
.include $ROOT/circuits/qie_channel.sp
.include $ROOT/build/seq/qie_seq.sp
.include sg13g2_stdcell.spice

vpd  pd_src 0 {vddd}
isrc isense 0 0

.control
save i(vdd) i(vddd)
tran 10n 4u
let supply_current = -i(vdd) - i(vddd)
meas tran current_avg avg supply_current from=2u to=4u
let pd_ua = current_avg*1e6
print pd_ua
rusage totiter cputime
.endc
.end
