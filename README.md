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
blocks at the end of a frame and switches off the logic rail, and an
always-on sleep latch brings the macro back with a defined wake-up.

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
   clk --> [ qie_seq (sg13g2 cells on vddl) ] -----+--> [ qie_drv: level shifters, non-overlap ] --> switches
                     | code1, code0, valid     ^ rst_n            | pdh (held while asleep)
   pd  --> [ qie_sleep: sleep latch, vddl header, reset hold ] --> pdh, pdh_b to the analog blocks
```

## 2. Results

The splitter core (qie_split) is simulated from the extracted netlist of its
layout in every channel bench and in the mismatch run, and the other blocks
from their schematics. The sequencer runs as RTL under d_cosim behind kit
inverters in the functional benches and in the power bench, and as its
synthesised cell netlist on transistors, on the gated rail, in pdcurrent
(pending power_on_cells). The figures are those of `signoff run
signoff/channel.toml` in `make signoff` at commit 11b6d88, at the corners of
the lock: tt (3.3 V, 1.2 V, 27 C), slow (ss, 3.0 V, 1.08 V, -40 C, passives
and npn13G2 wcs) and fast (ff, 3.6 V, 1.32 V, 125 C, bcs). The mismatch
column is the worst of the 20 fixed-seed samples at tt. The rows wake_long
run at 125 C and the rows wake_fast_cold at -40 C, as their cells say. Every
row that is not met or not built stands in `signoff/pending` with its
reason.

The table lists each row of the lock and of the project.

| Row                 | Limit            | tt     | slow   | fast   | mismatch, 20 at tt | Status  |
|---------------------|------------------|--------|--------|--------|--------------------|---------|
| channel_typ         | 0 samples        | 0      |        |        |                    | met     |
| channel             | 0 samples        | 0      | 0      | 0      |                    | met     |
| range_code          | 0 currents       | 0      | 0      | 0      |                    | met     |
| gain_ratio          | 2 %              | 0.47   | 0.41   | 0.56   |                    | met     |
| gain_ratio_mismatch | 8 %              |        |        |        | 1.98               | met     |
| residual            | 0.5 % FS         | 0.29   | 0.22   | 0.43   |                    | met     |
| charge_loss         | 2 %              | 0.0010 | 0.20   | 0.014  |                    | met     |
| pulse_charge        | 2 %              | 0.28   | 0.15   | 0.25   |                    | met     |
| wake                | 5 us             | 4.64   | 4.64   | 4.64   |                    | met     |
| wake_valid_clean    | 0 samples        | 0      | 0      | 0      |                    | met     |
| wake_long           | 5 us             |        | 4.63 at 125 C | 4.63 at 125 C |     | met     |
| wake_long_valid_clean | 0 samples      |        | 0 at 125 C | 0 at 125 C |           | met     |
| wake_fast_cold      | 5 us             |        |        | 4.64 at -40 C |             | met     |
| wake_fast_cold_valid_clean | 0 samples |        |        | 0 at -40 C |                | met     |
| pedestal_pct        | 10 % FS          | 4.22   | 3.50   | 5.44   |                    | met     |
| active_power        | 1.6 mW           | 0.555  |        |        |                    | met     |
| pd_current          | 2 uA             |        |        | 0.619  |                    | met     |
| readout_settling    | 0.05 % FS        | 0.0003 | 0.0002 | 0.0012 |                    | met     |
| headroom_cascode    | at least 0 mV    | 122    | 40     | 233    |                    | met     |
| headroom_vbc        | 300 mV           | 118    | 261    | -9     |                    | met     |
| headroom_vce        | 1.2 V            | 0.82   | 0.83   | 0.76   |                    | met     |
| input_loop_pm       | 45 deg           | 74.7   | 67.2   | 66.0   |                    | met     |
| buffer_pm           | 45 deg           | 74.1   | 76.0   | 72.2   |                    | met     |
| noise (stretch)     | 0.5 fC           | 0.53   | 0.47   | 0.62   |                    | printed |
| model_agreement     | 1 %              | no bench |      |        |                    | pending |
| logic_bench, logic_reset, flow_* |     | no bench |      |        |                    | pending |

The macro powers up asleep. pd must stay high for t_PU = 2.5 us after the
supplies reach their levels, while a start-up path brings the clamp
reference up. Through every power-down the input loop's zero capacitor is
held on a follower of the clamp reference, so its level at a release does
not depend on how long the macro slept. From each release until the input
node is let go, about 0.6 us later, a trim amplifier drives it instead so
that the common base sits one Vbe replica above vcm. After every release,
the first after power-up included, the first frame starts within three
clock periods, the first three frames are never marked valid, and the
sample of the fourth is taken at the end of state 7 of the fifth.

Two benches release pd. The wake bench releases it three times at three
clock phases: from power-up, after 1.5 us of power-down, and three clocks
after the sleep latch set. The wake_long bench releases it once, from the
operating point asleep, which is where a power-down of a second or more
ends. The rows wake_long run it at 125 C at the slow and fast corners, and
the rows wake_fast_cold run the wake bench at the fast corner at -40 C. The
sample of frame 4 came 4.63 to 4.64 us after every release. The table gives
its offset from the settled pedestal of its bank, in %.

| Release                                | tt     | slow   | fast   | fast at -40 C | 125 C, slow | 125 C, fast |
|----------------------------------------|--------|--------|--------|---------------|-------------|-------------|
| wake: from power-up                    | -0.150 | -0.039 | -0.516 | +0.007        |             |             |
| wake: after 1.5 us of power-down       | -0.127 | -0.038 | -0.502 | +0.069        |             |             |
| wake: three clocks after the latch set | -0.164 | -0.024 | -0.599 | -0.005        |             |             |
| wake_long: from asleep                 |        |        |        |               | -0.240      | -0.481      |

Every sample marked valid lay within 1% of its bank's settled pedestal.

Active power is 0.554 mW from vdd and 0.0002 mW from vddd at tt with 36 uA,
with the sequencer as RTL. A run with its cell netlist beside the RTL, on a
rail of its own held at vddd, put the cells at a further 0.008 mW (design
note 3.32). Power-down current at the fast corner is 0.6185 uA from vdd
and 0.0004 uA from vddd, with pd high from power-up. It includes the
0.5 uA of the zero capacitor's hold and the 0.07 uA of the trim's Vbe
replica. That replica returns its 36 nA to vcm, which therefore carries it
at all times, as well as the sense mirror's current through the hold switch
in power-down.

The channel bench also prints the memory of the first frame after its
largest rise (30 nA to 36 uA) and fall (36 uA to 30 nA) against the settled
frame at the same input, in % of full scale, and the largest distance of any
sample from the nominal transfer, whose band is 15% (design note 3.37). The
fall lies in the middle of a frame, and its figure is that of the first full
frame after it. A negative figure is a frame that read more charge than the
settled one. After a fall at or near a frame boundary the first frame also
takes the charge that the emitters pass while they charge the input node far
enough to turn off, and reads more than the table gives.

| Figure                          | tt     | slow   | fast   |
|---------------------------------|--------|--------|--------|
| memory after the largest rise   | +3.3   | +2.4   | +4.2   |
| memory after the largest fall   | -8.2   | -7.8   | -3.3   |
| worst sample off nominal        | 8.5    | 7.3    | 9.7    |

The gain bench also prints the input current at which each range's held
bank reaches vthr, read before the mux connects, as the comparators see it.

| Range | Nominal boundary | tt        | slow      | fast      |
|-------|------------------|-----------|-----------|-----------|
| 1     | 1.48 uA          | 1.415 uA  | 1.562 uA  | 1.263 uA  |
| 2     | 4.44 uA          | 4.400 uA  | 4.824 uA  | 3.965 uA  |
| 3     | 13.3 uA          | 13.34 uA  | 14.61 uA  | 12.05 uA  |
| 4     | 40 uA            | 40.23 uA  | 44.03 uA  | 36.39 uA  |

The boundaries at tt lie within 5% of nominal. cap_cmim moves them by about
10% at the slow and fast corners, and range 1 sits lower by its 61 nA
pedestal, 4% of its span. The noise figure is an estimate from `.noise`: the
range-1 collector current noise weighted by the 1 us frame, the bank's reset
noise and the buffer's output noise, referred to the input.

The plot shows code and mantissa of every sample against input current, from
the channel bench at typical in the run above, drawn by
`scripts/plot_channel.py` as `make sim` does.

![channel at typical](doc/channel_tt.png)

## 3. CPU time

Each bench is a plain ngspice deck on one thread. The table gives the analysis
time that ngspice reported for each run in the run above, and its simulated
time. Eight runs shared the eight cores.

| Bench      | Simulated | tt      | slow    | fast    |
|------------|-----------|---------|---------|---------|
| channel    | 20.4 us   | 231 s   | 257 s   | 246 s   |
| codes      | 18.4 us   | 207 s   | 223 s   | 208 s   |
| gain       | 14.4 us   | 168 s   | 165 s   | 159 s   |
| linearity  | 29.4 us   | 444 s   | 485 s   | 438 s   |
| chargeloss | 20.4 us   | 317 s   | 332 s   | 301 s   |
| wake       | 25.3 us   | 329 s   | 381 s   | 360 s   |
| wake_long  | 13.1 us   |         | 199 s   | 205 s   |
| power      | 6.9 us    | 140 s   |         |         |
| pdcurrent  | 4 us      |         |         | 167 s   |

The wake bench at the fast corner and -40 C took 360 s, and wake_long ran
at 125 C. The 20 mismatch samples of the gain bench took 155 s to 213 s
each. The headroom, loop, bufloop, mux_buf and noise benches take seconds
each. The benches use KLU with a pivot threshold of 1e-20, 1e13 Ohm shunts
on every node and Gear integration (design notes 3.24, 3.34 and 3.35); the
noise and loop benches use Sparse (design note 3.11), and the power bench
Sparse from zero (design note 3.32). The spec check of `make signoff` took
24.5 minutes, with 166 CPU minutes of ngspice analysis; the wake bench at
the fast corner and -40 C ended last. A functional bench holds about 465
PSP devices, 36 more with the extracted core's cascode fingers.

## 4. Set-up

The project needs `signoff`, the sign-off command installed on this machine,
together with ngspice 45, Icarus Verilog, Yosys and the ihp-sg13g2 kit under
`PDK_ROOT`. Only a run that ends in SIGNOFF PASS is signed off; SIGNOFF OPEN
means that every failure stands on the pending list in `signoff/pending`.

The first command runs the main bench at the typical corner and writes
`build/channel_tt.png`. The second builds everything from source, runs the
tests and then `signoff run` on every configuration in `signoff/`, and prints
the pending list. Each sets up the Python environment of `requirements.txt`
in `.venv` first.

```
make sim
make test
```

`.ci/run` checks the tools and calls `make test`. On a clean clone of
commit 325f83f, as root with an empty HOME on 8 cores, it ended with exit 0
after 21 minutes 25 seconds (79 tests passed, SIGNOFF OPEN for the channel
with every open row on the pending list, SIGNOFF PASS for the core).

## 5. Crossed corners

`make crossed` runs each block bench once at the crossings of process,
supply, temperature and passives that the specification's ranges allow
(`benches/crossed.toml`), outside CI, and writes their figures to
`doc/crossed_corners.rst`. The locked corners stay as they are, and the
block benches simulate the schematic of the core. In the last run, on the
design of commit 11b6d88, every bench ran at every crossing but the split
bench at ff, 3.6 V, -40 C. The comparator made no wrong decision, the least
cascode margin was 33 mV (ss NMOS with ff PMOS), the largest Vbc 251 mV, and
the loop margins lay between 64 and 77 degrees. After a release the windows
from 3.1 us, where frame 4 can start, lay within 0.71% of settled on the
cold-start and input-side wake benches at every crossing, and the trim left
z within 6.5 mV of the loop's own level. Two findings stand on the pending
list. The recovery bench's 30 nA window 2.5 us after a full-scale fall reads
+1.58% at ss, 3.0 V and 125 C and -1.34% at ff, 3.6 V and 125 C with slow
passives (+1.65% and -1.31% before the trim). On the split bench at ff,
3.6 V, -40 C the operating point with 36 uA and range 1 at its floor fails,
so the clamp share at the floor is not measured there.

## 6. Drawn splitter core

`layout/qie_split.py` draws the core of the splitter (qie_split) from the
kit's PCells with klayout.db, and `make layout` writes it to
`build/gds/qie_split.gds`, which is built and never committed. The 40
npn13G2 units fill a 7 x 7 array with nine dummies, range 4 in the centre
cell, and a ring of dummy units around it. The script checks that each
range's unit coordinates, taken from the centre, sum to zero in both axes
before it writes the GDS. The 40 emitter resistors (rhigh 1u/169u) stand in
one interdigitated block in the units' range order with a dummy at each end,
beside the two cascode-gate divider resistors. The cascodes are finger
arrays of 27, 9, 3 and 1 fingers, with each range's clamp over its own
cascode. The buses carry no padding, because a range swings by the charge
over its held capacitance whatever its bus holds (design note 4.6). The
script draws its own routing, with the four collector nets at 579.5 to
581.9 um of wire.

`signoff run signoff/core.toml` judges the core alone, on the extracted
netlist of the drawn core (Magic). In `make signoff` at commit 11b6d88 it
passed DRC and LVS, LVS caught the planted fault that moves one range-1
collector onto the range-2 net, and the core bench gave the figures below.
The core takes 27,706 um2 (100.3 x 276.1 um) with 1,893 fF of extracted
wiring.

| Row                          | Limit | tt      | slow     | fast   |
|------------------------------|-------|---------|----------|--------|
| core_split (extracted core)  | 2 %   | 0.0019  | 0.00006  | 0.068  |

The extracted netlist of the core stands in for its schematic in every
channel bench and in the mismatch run, through the layout key of qie_split
in `signoff/channel.toml`, and the estimated wire loads of its nets are gone
from the top level, so the figures of section 2 are those of the extracted
core. The bank capacitor is 32.93 um square, which gives a held capacitance
of 1.636 pF at tt (`benches/blocks/cint_tb.sp` on the extracted core); range
1's bus adds 38 fF, 2.3% of it (design note 4.10). The extraction drops the
schematic's selft=0 on the npn13G2, so the extracted units run with the
kit's self-heating (design note 4.9, pending as a fault of the tool).

The plot shows the drawn core, made by `make plot-layout`
(`scripts/plot_layout.py`) from the GDS that `make layout` writes.

![drawn splitter core](doc/qie_split_layout.png)

## 7. Layout of the repository

The table lists where each part lives.

| Folder        | Content                                                               |
|---------------|-----------------------------------------------------------------------|
| `circuits/`   | one hand-written SPICE subcircuit per block, and the top level        |
| `layout/`     | klayout.db script that draws the splitter core                        |
| `rtl/`        | sequencer in SystemVerilog                                            |
| `syn/`        | Yosys script mapping the sequencer to sg13g2 cells                    |
| `sim/`        | d_cosim wrapper of the sequencer RTL for the functional benches       |
| `scripts/`    | netlist conversion, channel and layout plots, crossed-corner table    |
| `benches/`    | ngspice decks, one per row, block benches and the crossed corners     |
| `measure/`    | figures of the channel benches from their waveforms                   |
| `signoff/`    | configuration, locked limits and the pending list                     |
| `tests/`      | pytest tests of the measurements, and the planted faults              |
| `doc/`        | design review, design notes, crossed-corner figures, channel plot     |
