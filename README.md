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

RESULTS_TABLE

## 3. Set-up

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
environment and calls `make test`.

## 4. Layout of the repository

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
