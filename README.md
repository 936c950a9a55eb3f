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
                     | code1, code0, valid     ^ rst_n  v warmed  | pdh (held while asleep)
   pd  --> [ qie_sleep: sleep latch, vddl header, reset hold, warm latch ] --> pdh, pdh_b to the analog blocks
```

## 2. Results

Every figure comes from the schematic, with the sequencer as RTL under
d_cosim behind kit inverters in the functional benches and as its synthesised
cell netlist in pdcurrent. The figures are those of `signoff run
signoff/channel.toml` in a clean-clone run of `.ci/run` (commit 36e40e8),
at the corners of the lock: tt (3.3 V, 1.2 V, 27 C), slow (ss, 3.0 V, 1.08 V,
-40 C, passives and npn13G2 wcs) and fast (ff, 3.6 V, 1.32 V, 125 C, bcs). The
mismatch column is the worst of the 20 fixed-seed samples at tt. Every row that
is not met stands in `signoff/pending` with its reason. The splitter core is
drawn, and its extracted netlist has since replaced its schematic in every
channel bench. The rows measured on it so far are in section 6.

The table lists each row of the lock and of the project.

| Row                 | Limit            | tt     | slow   | fast   | mismatch, 20 at tt | Status  |
|---------------------|------------------|--------|--------|--------|--------------------|---------|
| channel_typ         | 0 samples        | 0      |        |        |                    | met     |
| channel             | 0 samples        | 0      | 0      | 0      |                    | met     |
| range_code          | 0 currents       | 0      | 0      | 0      |                    | met     |
| gain_ratio          | 2 %              | 0.55   | 0.29   | 0.65   |                    | met     |
| gain_ratio_mismatch | 8 %              |        |        |        | 1.76               | met     |
| residual            | 0.5 % FS         | 0.28   | 0.18   | 0.41   |                    | met     |
| charge_loss         | 2 %              | 0.017  | 0.24   | 0.011  |                    | met     |
| pulse_charge        | 2 %              | 0.10   | 0.28   | 0.23   |                    | met     |
| wake                | 5 us             | 4.03   | 5.05   | 4.99   |                    | pending |
| wake_valid_clean    | 0 samples        | 0      | 2      | 2      |                    | pending |
| pedestal_pct        | 10 % FS          | 4.25   | 3.52   | 5.47   |                    | met     |
| active_power        | 1.6 mW           | 0.549  |        |        |                    | met     |
| pd_current          | 2 uA             |        |        | 0.150  |                    | met     |
| readout_settling    | 0.05 % FS        | 0.0002 | 0.0002 | 0.0012 |                    | met     |
| headroom_cascode    | at least 0 mV    | 121    | 40     | 234    |                    | met     |
| headroom_vbc        | 300 mV           | 118    | 260    | -9     |                    | met     |
| headroom_vce        | 1.2 V            | 0.82   | 0.83   | 0.76   |                    | met     |
| input_loop_pm       | 45 deg           | 75.6   | 67.7   | 66.5   |                    | met     |
| buffer_pm           | 45 deg           | 74.1   | 76.0   | 72.2   |                    | met     |
| noise (stretch)     | 0.5 fC           | 0.52   | 0.46   | 0.62   |                    | printed |
| model_agreement     | 1 %              | no bench |      |        |                    | pending |
| logic_bench, logic_reset, flow_* |     | no bench |      |        |                    | pending |

The row readout_settling is newer than that run. Its figures come from
`signoff sim signoff/channel.toml mux_buf` at each corner (schematic), with
the sample at the end of state 7.

The wake bench compares each sample with the settled pedestal of the bank
that it was read from. Banks A and B settle 1.5% apart at slow and 0.5% at
tt and fast. The first sample after a release, which integrates from 2.1 us
after it, reads +1.2% at slow and -1.8% to -3.0% at fast, so frame 4 is the
first clean one there. The active power comes from the RTL view of the
sequencer, because on its cell netlist ngspice stops as the logic rail comes
up (pending).

The gain bench also prints the input current at which each range's held bank
reaches vthr, from its fitted line.

| Range | Nominal boundary | tt       | slow     | fast     |
|-------|------------------|----------|----------|----------|
| 1     | 1.48 uA          | 1.47 uA  | 1.62 uA  | 1.32 uA  |
| 2     | 4.44 uA          | 4.57 uA  | 5.00 uA  | 4.14 uA  |
| 3     | 13.3 uA          | 13.9 uA  | 15.1 uA  | 12.6 uA  |
| 4     | 40 uA            | 41.7 uA  | 45.5 uA  | 38.0 uA  |

The noise figure is an estimate from `.noise`: the range-1 collector current
noise weighted by the 1 us frame, the bank's reset noise and the buffer's
output noise, referred to the input. After every release of pd, the first
after power-up included, the sequencer marks no sample valid before that of
the fourth frame, which the ADC takes at the end of state 7 of the fifth. The
figures above were taken with the sample at the end of state 13 and a wait of
eight frames after the release from power-up.

The plot shows code and mantissa of every sample against input current, from
the channel bench at typical in the run above (schematic), drawn by
`scripts/plot_channel.py` as `make sim` does.

![channel at typical](doc/channel_tt.png)

## 3. CPU time

Each bench is a plain ngspice deck on one thread. The table gives the analysis
time that ngspice reported for each run in the clean-clone `.ci/run` of commit
36e40e8, and its simulated time. Eight runs shared the eight cores, with the
core's configuration alongside for its first minute.

| Bench      | Simulated | tt      | slow    | fast    |
|------------|-----------|---------|---------|---------|
| channel    | 23.6 us   | 495 s   | 535 s   | 508 s   |
| codes      | 21.6 us   | 451 s   | 489 s   | 454 s   |
| gain       | 17.6 us   | 434 s   | 457 s   | 456 s   |
| linearity  | 32.6 us   | 720 s   | 755 s   | 740 s   |
| chargeloss | 22.6 us   | 493 s   | 534 s   | 491 s   |
| wake       | 25.4 us   | 511 s   | 539 s   | 500 s   |
| power      | 6 us      | 199 s   |         |         |
| pdcurrent  | 4 us      |         |         | 203 s   |

The 20 mismatch samples of the gain bench took 369 s to 449 s each. The
headroom, loop, bufloop and noise benches take seconds each. The benches use
KLU, with the pivot threshold of 1e-20 that keeps the slow corner at the cost
of tt; the noise and loop benches use Sparse (design note 3.11). The gain
bench ran on Gear integration in that run (design note 3.28) and is back on
the trapezoidal rule since (design note 4.11). The whole `.ci/run` took 43 minutes
54 seconds (308 CPU minutes), within the 45 minutes that the project allows,
of which `signoff run signoff/channel.toml` took 43 minutes. In its last
four minutes the wake bench at the fast corner runs alone, because the wake
runs come last in the order of the rows. A functional bench holds about 450 PSP devices.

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

`.ci/run` checks the tools and calls `make test`.

## 5. Crossed corners

`make crossed` runs each block bench once at the crossings of process,
supply, temperature and passives that the specification's ranges allow
(`benches/crossed.toml`), outside CI, and writes their figures to
`doc/crossed_corners.rst`. The locked corners stay as they are. In the last
run (schematic, commit bd0c9e3) the comparator made no wrong decision at any
crossing, the splitter bench converged at every one, the least cascode
margin was 33 mV (ss NMOS with ff PMOS), the largest Vbc 251 mV, the loop
margins lay between 64 and 77 degrees and the pulse charge within 0.33%.
Two findings stand on the pending list. The input-side wake window from
3.1 us after a short power-down read -1.0% at ff, 3.6 V and 125 C with slow
passives, and windows from 2.1 us read up to -2.0% there. The recovery
bench's 30 nA window 2.5 us after a full-scale fall read +1.7% at ss, 3.0 V
and 125 C and -1.3% at ff, 3.6 V and 125 C with slow passives. The crossed
runs were not repeated after the bus padding was removed (design note
4.6).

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
netlist of the drawn core (Magic). In the run of commit b0294c5 it passed
DRC and LVS, LVS caught the planted fault that moves one range-1 collector
onto the range-2 net, and the core bench gave the figures below. The core
takes 27,706 um2 (100.3 x 276.1 um) with 1,893 fF of extracted wiring.

| Row                          | Limit | tt      | slow     | fast   |
|------------------------------|-------|---------|----------|--------|
| core_split (extracted core)  | 2 %   | 0.0019  | 0.00007  | 0.068  |

The extracted netlist of the core stands in for its schematic in every
channel bench, through the layout key of qie_split in
`signoff/channel.toml`, and the estimated wire loads of its nets are gone
from the top level. The rows below were measured on it with `signoff sim
signoff/channel.toml BENCH --corner CORNER` at commit b0294c5. The other rows
of section 2 have not been run on the extracted core yet.

| Row                 | Limit            | tt     | slow   | fast   | mismatch, 9 at tt |
|---------------------|------------------|--------|--------|--------|-------------------|
| gain_ratio          | 2 %              | 0.59   | 0.10   | 0.67   |                   |
| gain_ratio_mismatch | 8 %              |        |        |        | 1.68              |
| headroom_cascode    | at least 0 mV    | 121.6  | 40.1   | 233.5  |                   |
| headroom_vbc        | 300 mV           | 118.1  | 260.5  | -9.0   |                   |
| headroom_vce        | 1.2 V            | 0.821  | 0.829  | 0.755  |                   |

The mismatch column holds samples 1 to 9 of the fixed-seed run (`--samples
9`), whose gain errors lay between 0.35% and 1.68%. The bank capacitor is
32.93 um square, which gives a held capacitance of 1.636 pF at tt
(`benches/blocks/cint_tb.sp` on the extracted core). The gain bench prints
where each range's held bank reaches vthr when the sample is read, after the
mux bus has shared its charge. The comparators decide before the mux
closes, so the boundaries that the codes see lie about 4% lower. The table
gives both, the second read from the same runs in state 2 (design note 4.8).

| Range | Nominal | tt, printed | tt, state 2 | slow, printed | fast, printed | fast, state 2 |
|-------|---------|-------------|-------------|---------------|---------------|---------------|
| 1     | 1.48 uA | 1.473 uA    | 1.413 uA    | 1.622 uA      | 1.321 uA      | 1.261 uA      |
| 2     | 4.44 uA | 4.574 uA    | 4.394 uA    | 4.997 uA      | 4.142 uA      | 3.960 uA      |
| 3     | 13.3 uA | 13.87 uA    | 13.32 uA    | 15.12 uA      | 12.59 uA      | 12.04 uA      |
| 4     | 40 uA   | 41.80 uA    | 40.17 uA    | 45.53 uA      | 37.98 uA      | 36.34 uA      |

Each run's analysis time, as ngspice's rusage gives it, is in the table
below. Other runs shared the eight cores of the machine, so times of
one bench vary by up to 30% with the load. The gain bench now runs on the
trapezoidal rule (design note 4.11), with 15% fewer Newton iterations than
under Gear. The headroom runs take about 20 s each and print no rusage.

| Run                                   | Corner | Analysis time | Newton iterations |
|---------------------------------------|--------|---------------|-------------------|
| gain at 2babe24, 32.85 um bank, Gear  | tt     | 340 s         | 62,058            |
| gain                                  | tt     | 344 s         | 52,823            |
| gain                                  | slow   | 270 s         | 56,884            |
| gain                                  | fast   | 244 s         | 52,763            |
| gain, mismatch samples 1 to 9         | tt     | 258 s to 342 s, 2,647 s in all | 52,365 to 52,823 |

The plot shows the drawn core, made by `make plot-layout`
(`scripts/plot_layout.py`) from the GDS that `make layout` writes at commit
b0294c5.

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
