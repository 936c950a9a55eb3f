* power: active power from both supplies at 36 uA
* ------------------------------------------------------------------------------
* Mean over three frames once the channel runs. The sequencer runs as RTL
* under d_cosim behind kit inverters, so its flip-flops (budgeted at 0.01 mW)
* are not in the figure. On its cell netlist the solution turns to NaN at
* 0.5156 us, while vddl passes 0.5 V and internal nodes of the cells sit up
* to 0.36 V below ground. ngspice then names the first npn13G2 of its device
* order, and with every npn13G2 taken out it names node vcm at the same time.
* abstol 1e-10, itl4 100, rshunt 1e15, a 1 ns step limit and Gear did not
* move the stop. A rail ramped over 30 ns moved it to a clock edge at 0.594 us.

.include $ROOT/benches/common/fixture.sp
.include $ROOT/circuits/qie_channel.sp
.include $ROOT/sim/qie_seq_cosim.sp
.include sg13g2_stdcell.spice

* The input starts at the release. Drawn from a powered-down splitter it
* pulled in to -0.8 V, and the wake-up from there stopped ngspice.
vpd  pd_src 0 pwl(0 {vddd} 0.51u {vddd} 0.512u 0)
isrc isense 0 pwl(0 0 0.51u 0 0.61u 36u)

* The time step is held to 1 ns, because a 4.4 ns step into the supply
* ramp left ngspice at a time step of 1e-20 s with a bias npn13G2 in
* trouble at 42 ns.

.control
set num_threads=1
save i(vdd) i(vddd) v(vdd) v(vddd)
tran 10n 6u 0 1n
let supply_power = -v(vdd)*i(vdd) - v(vddd)*i(vddd)
meas tran power_avg avg supply_power from=2.95u to=5.95u
let active_mw = power_avg*1e3
print active_mw
rusage totiter time
.endc
.end
