# matched-ranges: multi-range current digitizer front end

A hard macro on IHP SG13G2 for the load-current telemetry of a
power-management chip. A sense-mirror current of 30 nA to 36 uA, sampled at
1 MHz, becomes a Gray-coded 2-bit range and a held mantissa voltage for the
chip's ADC. The macro uses the QIE current splitter: 40 unit npn13G2 in a
common-base array, grouped 27:9:3:1, divide the input into four ranges that
integrate on two alternating banks of cap_cmim with no dead time. Four
StrongARM comparators pick the finest range that did not reach the threshold,
and a transmission-gate multiplexer and a two-stage Miller buffer put its held
bank on the ADC's 2 pF sampling capacitor. A power-down pin stops the analog
blocks at the end of a frame and gates the sequencer's clock.

## 1. Block diagram

The signal path runs from the sense mirror at iin to the ADC at out.

```
  iin -->+-- in --[ 40 x npn13G2, 250 k each ]--+-- c1..c4 --[ cascodes ]-- bus1..4 --+-- clamps (vdd)
 (sense  |            ^ base                     |                                    |
 mirror) |        [ qie_ota ]<-- vcm             |        [ qie_bank x4: A/B caps, integrate and reset ]
         |                                      ib (60 nA)           | held A/B
     [ qie_bias ] <-- ibias                              +-----------+-----------+
                                                         |                       |
                                              [ qie_cmp x4 ]             [ qie_mux 8:1 ]--[ qie_buf ]--> out (2 pF)
                                                   | cmp1..4                     ^ m0..m7
   clk, pd --> [ qie_seq (sg13g2 cells) ] ---------+--> [ qie_drv: level shifters, non-overlap ] --> switches
                     | code1, code0, valid
```

## 2. Results

All figures are from the schematic, since no block is drawn yet. They come
from `signoff run signoff/channel.toml` and `signoff sim` runs of its benches
at the corners of the lock: tt (3.3 V, 1.2 V, 27 C), slow (ss, 3.0 V, 1.08 V,
-40 C, passives and npn13G2 wcs) and fast (ff, 3.6 V, 1.32 V, 125 C, bcs).
"Not measured" means that the bench ran but the circuit never did what it
measures. Every row that is not met stands in `signoff/pending` with its
reason.

| Row                 | Limit            | tt          | slow        | fast        | Status      |
|---------------------|------------------|-------------|-------------|-------------|-------------|
| channel_typ         | 0 samples        | 0           |             |             | met         |
| channel             | 0 samples        | 0           | 1           | 0           | pending     |
| range_code          | 0 currents       | 0           | 0           | 0           | met         |
| gain_ratio          | 2 %              | 0.11        | 0.84        | 0.30        | met         |
| gain_ratio_mismatch | 8 %, 20 samples  | 2 samples not measured, 18 others up to 3.2 |  |  | pending |
| residual            | 0.5 % FS         | 0.077       | 0.036       | 0.43        | met         |
| charge_loss         | 2 %              | not measured | not measured | not measured | pending |
| wake                | 5 us             | not measured | 4.99        | 3.99        | pending     |
| wake_valid_clean    | 0 samples        | not measured | 2           | 0           | pending     |
| active_power        | 1.6 mW           | 0.55        |             |             | met         |
| pd_current          | 2 uA             |             |             | 3.54        | pending     |
| noise (stretch)     | 0.5 fC           | 0.53        | 0.46        | 0.62        | printed     |
| input_loop_pm       | 45 deg           | 72.5        | 68.7        | 62.8        | met         |
| buffer_pm           | 45 deg           | 74.1        | 76.0        | 72.2        | met         |
| model_agreement     | 1 %              | no bench    |             |             | pending     |
| logic_bench, logic_reset, flow_* |     | no bench    |             |             | pending     |

The sequencer runs as RTL under d_cosim behind kit buffers in every bench but
pdcurrent, which runs its synthesised cell netlist. The noise figure is an
estimate from `.noise`: the range-1 collector current noise weighted by the
1 us frame, the bank's reset noise and the buffer's output noise, referred to
the input.

The plot shows code and mantissa of every sample against input current, from
the channel bench at typical in the sign-off run (schematic).

![channel at typical](doc/channel_tt.png)

## 3. CPU time

Each bench is a plain ngspice deck with one thread. The table gives the wall
time of each run at the typical corner in a whole sign-off run, with eight
runs sharing the eight cores of the machine, so it is close to the CPU time
of the run. The channel run at typical cost 32 seconds of one core per
simulated microsecond, against the plan's aim of 9. The cost is the device
evaluation of about 550 PSP transistors, about 1,100 time points per frame
and four Newton iterations per point.

The table lists each bench at typical.

| Bench      | Simulated | Wall time at tt | Per simulated us |
|------------|-----------|-----------------|------------------|
| channel    | 34.8 us   | 1124 s          | 32 s             |
| codes      | 26.6 us   | 845 s           | 32 s             |
| gain       | 12.6 us   | 393 s           | 31 s             |
| linearity  | 50.6 us   | about 1600 s    | 32 s             |
| chargeloss | 16.6 us   | 487 s           | 29 s             |
| wake       | 22.0 us   | 587 s           | 27 s             |
| power      | 7.7 us    | 271 s           | 35 s             |
| pdcurrent  | 4.0 us    | 121 s (fast)    | 30 s             |
| loop       | .ac       | 30 s            |                  |
| bufloop    | .ac       | 1 s             |                  |
| noise      | .noise    | 7 s             |                  |

These times come from a sign-off run that used the KLU solver, which was
dropped afterwards because it lost the operating point at the slow corner.
With the Sparse solver a run costs about 15% more, and a slow-corner run about
twice as much as a typical one. The power figure is from `signoff sim` alone
on the machine.

## 4. Set-up

The project needs `signoff`, the sign-off command installed on this machine,
together with ngspice 45, Icarus Verilog, Yosys and the ihp-sg13g2 kit under
`PDK_ROOT`. Only a run that ends in SIGNOFF PASS is signed off; SIGNOFF OPEN
means that every failure stands on the pending list in `signoff/pending`.

The first command runs the main bench at the typical corner and writes
`build/channel_tt.png`. The second builds everything from source, runs the
tests and then `signoff run` on every configuration in `signoff/`, and prints
the pending list.

```
make sim
make test
```

`.ci/run` installs the Python packages (`requirements.txt`) into a local
environment and calls `make test`. A whole `make test` is expected to take
75 to 95 minutes on eight cores, most of it in the slow-corner runs and the
20 mismatch samples of the gain bench.

## 5. Layout of the repository

The table lists where each part lives.

| Folder        | Content                                                               |
|---------------|-----------------------------------------------------------------------|
| `circuits/`   | one hand-written SPICE subcircuit per block, and the top level        |
| `rtl/`        | sequencer in SystemVerilog                                            |
| `syn/`        | Yosys script mapping the sequencer to sg13g2 cells                    |
| `sim/`        | d_cosim wrapper of the sequencer RTL for the functional benches       |
| `scripts/`    | netlist conversion (Yosys JSON to SPICE) and the channel plot         |
| `benches/`    | ngspice decks, one per row of the specification, and block benches    |
| `measure/`    | figures of the channel benches from their waveforms                   |
| `signoff/`    | configuration, locked limits and the pending list                     |
| `tests/`      | pytest tests of the measurements, and the planted faults              |
| `doc/`        | design review findings and design notes                               |
