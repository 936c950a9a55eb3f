* pdcurrent: power-down current from both supplies
* ------------------------------------------------------------------------------
* Zero input, pd high from the start and the clock running. The synthesised
* sequencer runs on the kit's transistors behind the gated rail, so its
* leakage comes from the cells through the off header. The zero capacitor's
* hold draws its current as in every power-down, and the start-up burst after
* power-up has ended by 1.2 us, before the window.

* Gear integration: on the trapezoidal rule the run stopped at 39 ns, in the
* supply ramp, with a bias npn13G2 in trouble (design note 3.33).
.option method=gear

.include $ROOT/benches/common/fixture.sp
.include $ROOT/circuits/qie_channel.sp
.include $ROOT/build/seq/qie_seq.sp
.include sg13g2_stdcell.spice

vpd  pd_src 0 {vddd}
isrc isense 0 0

* The time step is held to 1 ns. With no limit ngspice stopped at a time
* step of 1e-20 s with a bias npn13G2 in trouble at 37 ns, in the supply
* ramp, and held to 2 ns it stopped there at 40 ns once the zero-capacitor
* trim was in (design note 3.39).

.control
set num_threads=1
save i(vdd) i(vddd)
tran 10n 4u 0 1n
meas tran vdd_avg  avg i(vdd)  from=2u to=4u
meas tran vddd_avg avg i(vddd) from=2u to=4u
let pd_vdd_ua  = -vdd_avg*1e6
let pd_vddd_ua = -vddd_avg*1e6
let pd_ua      = pd_vdd_ua + pd_vddd_ua
print pd_vdd_ua pd_vddd_ua pd_ua
rusage totiter time
.endc
.end
