.. ----------------------------------------------------------------------------
.. design_notes.rst    design failures met and how they were fixed
.. ----------------------------------------------------------------------------

======================================
Design notes of the channel
======================================

Each note gives a failure seen in simulation, its cause and its fix. Notes
up to 4.5 come from schematic runs, and each later one names its run.

1. Input side
=============

1.1 Loop crossover far too low
------------------------------
The first input pair (2u/4u) had a gm near 9 uS, so gm times Rz was about 0.9
and the loop crossed at 0.28 MHz with 36 uA. The pair was widened to 8u/2u
(about 30 uS) and Rz raised to 130 kOhm, which gives 9.4 to 12 MHz at 10 uA.

1.2 Slow tail after a full-scale rise
-------------------------------------
300 ns after the 30 nA to 36 uA step the in node was still 88 mV off, because
the zero capacitor follows the 0.38 V base swing with a time constant of
Cz (Rz + 1/gm), about 0.85 us. Cz was halved to 2.5 pF, and two recovery
comparators were added to slew the zero capacitor at 5 uA outside a deadband
of a few millivolts around vcm. They were removed again (notes 1.7 and 1.13).

1.3 Recovery comparators oscillated
-----------------------------------
Driving a 10u pull-down straight from a comparator with a 1.02x mirror made
the loop ring, and the phase margin at 30 nA fell to 31 degrees at the fast
corner. Current-limited switches of 5 uA and 10 uA and a 1.05x mirror
fixed it. Buffering the comparators through inverters switched them off too
late and overshot the zero capacitor by 80 mV, so they drive the switches
directly.

1.4 Zero capacitor preset at the wrong level
--------------------------------------------
The zero capacitor sits ahead of the output follower, so its zero-input level
is the base voltage plus the follower's Vgs. The vpre replica carries a copy of
the follower. Its 9 nA source would have needed milliseconds to charge the
capacitor, so a 50 nA follower drives vpre.

1.5 Clamp floor against leakage
-------------------------------
With a 0.40 V drop from vthr the clamps leaked 5.1 nA at the fast corner and
125 C, against 1 nA. The rppd drop was resized, which brings the leakage to
0.38 nA but leaves the floor at 1.38 V (typical) and 1.34 V (slow), below the
planned 1.45 V. A floor reference that does not depend on the rppd sheet
value is still to be found.

1.6 Base-collector voltage at the slow corner
---------------------------------------------
With a 0.70 V cascode drop, Vbc reached 0.327 V at the slow corner. A 0.65 V
drop gives 0.292 V there and a Vce of 1.134 V at the fast corner.

1.7 Deadband comparators made a limit cycle at zero input
--------------------------------------------------------
Without the zero-capacitor preset, a first power-up settled into a limit
cycle in which the zero node swung from 1.33 V to 1.67 V about once a
microsecond. The bang-bang pumps met the emitter pole of about 0.9 us at zero
input. The pumps were removed, and the linear loop settles from a discharged
zero capacitor in about 3 us at the typical corner.

1.8 Narrow devices did not track their references
-------------------------------------------------
A 0.3 um clamp and a 0.4 um threshold sink conducted far more than their wide
reference diodes set, so the output clamp ran at rest and the pull-down
threshold sat too high. The clamp now copies the 1u/4u geometry of its
replica diode, and the sink is 1u/16u.

1.9 Body effect closed an output switch at the fast corner
----------------------------------------------------------
With its n-well at vdd, the PMOS switch in the NMOS output branch was nearly
off at 1.39 V, so the OTA could not sink and in sat at 0.44 V. The output
switches now have a well of their own on the output node.

1.10 The zero capacitor lost 12 mV at power-down entry
------------------------------------------------------
The output fell to 1.09 V within nanoseconds because the OTA bias collapsed
before its output switches opened. The switch gates now follow pd_b directly,
and the bias power-down devices are 8 um long, so the island is isolated
first.

1.11 Power-down drew 160 to 240 uA
----------------------------------
The base was grounded while the follower still conducted from vdd. A PMOS
switch now opens the follower's drain in power-down.

1.12 Reconnecting the OTA wound the zero capacitor down
-------------------------------------------------------
The PMOS output branch, parked at vdd, raised the output by 0.17 V when the
switches closed, in rose 60 mV and the zero capacitor lost 100 mV. The branch
is parked at ground, and in is held at vcm until about 0.15 us after the
output is connected.

1.13 A proportional pull-down was too weak
------------------------------------------
While the zero capacitor was still far above the output, its resistor carried
most of the OTA current and the clamp only 0.45 uA, so in fell at 0.1 to
0.2 V/us. A current comparator on the clamp current now switches a fixed
5 uA sink onto in, only while the clamp carries more than 150 nA, which
happens only with the emitters cut off. The deadband comparators and their
pull-down are gone.

1.14 The preset follower disturbed its own reference
---------------------------------------------------
While the pull-down acts, the zero capacitor is now switched onto a follower
of the bias block's zero-input replica of the OTA output, so that it leaves
the recovery near its own level. Switching the follower's tail drew channel
charge from the 36 nA replica node and moved the preset by up to 100 mV. The
follower runs all the time and only its output is switched, through a
transmission gate, because a PMOS switch barely conducted at 1.2 V at the
fast corner.

1.15 The pull-down ran past vcm
-------------------------------
The comparator node discharged through its 150 nA sink only, so in went 25 to
57 mV below vcm with the emitters conducting again. A copy of the input
pair's PMOS mirror now grounds that node once the pair is back near balance,
and the second full frame after a full-scale fall reads the 30 nA charge
within 3.8%, 2.2% and 4.9% at the typical, slow and fast corners (recovery
block bench).

1.16 Cascodes left saturation at 30 nA with the range clamped
-------------------------------------------------------------
The headroom bench found the cascodes 48 mV (typical), 7 mV (slow) and 109 mV
(fast) out of saturation at 30 nA with every bus on its clamp, because vcas
followed vthr and the collectors sat about 0.2 V above their 36 uA level.
The cascode gates now sit on an rhigh divider in qie_split, 70% of the way
from the base to vcas, so the collectors follow the base down at low
current. The least margin became 121, 40 and 234 mV at the typical, slow and
fast corners, with Vbc at most 260 mV and Vce at most 0.83 V
(`signoff sim signoff/channel.toml headroom`, schematic).

1.17 The clamp reference took 7 to 10 us to come up
---------------------------------------------------
With pd held high from power-up, vf stood at 0.67 V (typical), 0.50 V (slow)
and 0.77 V (fast) 1.5 us after the supplies reached their levels, against
1.58, 1.82 and 1.21 V settled, and came within 10 mV only after about 8, 10
and 7 us. e0 is charged only by the difference between its matched 72 nA
source and sink until the units conduct, and the stack above it by its own
36 nA branch. A ramp on 0.22 pF, charged at 0.5 uA from ibias, now times a
start-up once per power-up in qie_bias. It adds 0.5 uA to the stack for
about 0.4 us and holds e0 at vcm until start falls, 1.14, 1.06 and 1.20 us
after the supplies, and then pulls itself to vdd so that it draws nothing
more. The figures before the fix come from an input-side deck with pd held
high and the supplies of the cold-start bench, run with ngspice on the
schematic at the three corners of the lock.

1.18 Narrow replica resistors raised the noise
----------------------------------------------
After the start-up e0 moves from vcm to its own level (16, 29 and 7 mV below
it at the typical, slow and fast corners) with a time constant of about
1.25 us, because the four 4u/169u rhigh bodies load it. Resistors of the same
value drawn 1u/39.6u cut that to about 0.5 us and left vf 7 mV high 1.5 us
after the supplies at the typical corner instead of 50 mV, with the settled
levels within 0.1 mV (same deck as note 1.17). Their flicker noise reaches
the loop through vlo and the lower clamp, and the noise estimate rose from
0.524 fC to 0.535 fC at the typical corner (`signoff sim
signoff/channel.toml noise --corner tt`, schematic), so the wide resistors
stay and t_PU pays for the slower e0.

1.19 The zero capacitor preset followed the replica's overshoot
---------------------------------------------------------------
The cold preset holds z on the follower of vf through power-down until the
warm latch first sets. The follower slews the 2.5 pF at 5 uA while start is
high and holds it at 0.5 uA after that. vf overshoots while the stack is
boosted, and z followed it. With e0 released at 0.75 us, before the 5 uA
phase ended, z lay 107 mV (typical) and 59 mV (fast) above the loop's own
level at a t_PU of 1.5 us, and the window from 3.1 us after the first
release read +6.1% and +2.1%. e0 is now held until start falls. With a
0.2 uA hold current z lay 59 mV high at the typical corner against 46 mV
with 0.5 uA (narrow resistors of note 1.18 in both).

The table gives the window from 3.1 us and the one from 3.25 us after the
first release, which frame 4 integrates at the earliest and latest clock
phase, on the cold-start block bench (`benches/blocks/coldstart_tb.sp` at
the corners of the lock, schematic, t_PU set with `--at tpu=...`).

.. list-table::
   :header-rows: 1

   * - t_PU
     - tt
     - slow
     - fast
   * - 1.5 us
     - +1.45%, +1.39%
     - -0.10%, -0.33%
     - +0.85%, +1.22%
   * - 2.0 us
     - +0.64%, +0.66%
     - -0.25%, -0.26%
     - +0.52%, +0.86%
   * - 2.5 us
     - +0.29%, +0.34%
     - -0.20%, -0.20%
     - +0.30%, +0.62%

The slow corner is clean at 1.5 us and the typical and fast corners need
about 2.0 us, which leaves 0.14% at the fast corner, so t_PU is 2.5 us. At
2.5 us vf lies 6.2, 8.4 and 2.8 mV and vlo 7.4, 9.2 and 3.5 mV above their
settled levels, and z lies 16, -18 and 25 mV from the loop's own level. After
the warm release of the same bench the two windows read within 0.21%.

The preset's 0.5 uA is drawn through every power-down before the first warm
run, and the pdcurrent bench, which holds pd high from power-up, measures
it: 0.555 uA at the fast corner, 0.554 uA from vdd and 0.0004 uA from
vddd, against 0.150 uA without the preset (`signoff sim signoff/channel.toml pdcurrent --corner fast`,
schematic, sequencer on cells). The start-up itself has ended 1.2 us after
the supplies, before the bench measures from 2 us. On the input-side wake
bench, whose first release comes only 0.5 us after the supplies, the cold
windows from 3.1 and 4.1 us read -1.4% and -0.7%, against +84% and +23%
before, and its warm releases read as before, within 0.39% from 2.1 us
(`benches/blocks/wake_tb.sp` at tt, schematic).

In the channel at the typical corner (`signoff sim signoff/channel.toml wake
--corner tt`, schematic, with the narrow resistors of note 1.18 and the
sequencer's warm input held high, so that it marked the first release like
the others) the first valid sample after the first release read -1.43% and
failed, and the next one -0.10%. The sequencer still marks the frame that
integrates from 2.1 us after a release and reads it at the end of state 13,
so the window of frame 4 from 3.1 us is its second valid sample. The warm
releases read +0.42% and -0.15% in their first valid samples (wake 4.03 us).

1.20 Removing the warm output stopped the pdcurrent bench
---------------------------------------------------------
With the lv warm output of qie_sleep and its driver removed, the sequencer's
warm input was left open, and with it held by a tie cell instead, the
pdcurrent bench stopped at 39 ns with a time step too small, with the bias
replica's npn13G2 named (`signoff sim signoff/channel.toml pdcurrent
--corner fast`). With the output kept it runs through. The output stays
until the sequencer no longer reads it, so the first release from power-up
is still marked from the eighth frame, and the pdcurrent bench must be run
again once the output goes. It has gone since, and the bench runs on Gear
integration (note 3.33).

2. Read-out
===========

2.1 Held levels drifted in the buffer bench
-------------------------------------------
Held caps behind open gates have no DC path, so the operating point failed
and the transient started from 0 V. The bench sets each level through 10 GOhm
from a source and starts with the precharge asserted.

2.2 Loop of the follower could not be opened
--------------------------------------------
With the feedback inside the buffer, a loop bench could only open it through
a parameter of the block. The inverting input is now a port, which the top
level ties to out, so the loop bench opens the follower outside the block.

2.3 Strobe raced the sampling gates
-----------------------------------
The strobe rose on the same clock edge as the comparator's sampling gates
opened. The bank side, still on 1.67 pF, and the vthr side, behind 1 kOhm,
were kicked unequally and decisions at +-30 mV came out wrong. Two long-L
stages in the driver hold the strobe back about 3 ns.

2.4 Kickback reversed small decisions
-------------------------------------
On bare 8 fF sampling nodes, the drain of the input device that fell first
pulled its own gate down through Cgd and reversed a +30 mV input. Gate-oxide
capacitors of about 35 fF on both sampled nodes fixed it.

2.5 The comparator repeated its last answer
-------------------------------------------
A NAND set-reset latch loaded the StrongARM outputs differently depending on
the last decision, so small inputs repeated the previous answer. Inverters now
isolate the outputs, and a NOR latch follows them.

2.6 Bus loads after the cascode merge
-------------------------------------
With the unit cascodes merged into one finger array a range, the old padding
left bus 1 at 24.9 fF against 21.5 fF on bus 4, because it had copied the
junction area only and not the cascode's gate overlap. Padding of 14.4, 19
and 20.5 um brings the four buses within 0.12% at the typical corner and 1%
at the slow corner, at 1.5% of the integrating capacitance.

2.7 Integrating capacitance 2.7% high
-------------------------------------
With 33.3 um bank capacitors the whole capacitance that a bus discharges was
1.715 pF at the typical corner, because the bus, the switch junctions and the
comparator and mux gates add 46 fF. Capacitors of 32.85 um give 1.670 pF at
the typical corner, 1.832 pF at slow and 1.506 pF at fast (cint block bench).

2.8 Offset of the trimmed comparator
------------------------------------
Without its output latch the comparator drives an hv inverter from the logic
rail on one output and an identical dummy on the other. With the 2u/0.6u
input pair its offset had a sigma of 13 mV over 20 samples, and one sample
lay beyond 30 mV. A 4u/1u input pair and 2u/0.6u latch devices bring the
sigma to 7.5 mV, with all 20 samples within 20 mV. The output holds for
3.5 to 4.0 ns after the strobe falls, because the strobe driver trails its
logic input by about 3 ns.

2.9 The strobe nearly raced the sampling gates at slow
------------------------------------------------------
With shifters that pull their low side through their own input, the sampling
gates opened 3.1 ns after their logic edge, which left 0.9 ns before the
strobe at the slow corner. The sampling gates now run on the shifter's fast
edge with 4u input devices, and the strobe delay device is 0.5u/10u, which
gives 2.2, 3.1 and 3.8 ns at the slow, typical and fast corners.

2.10 The comparator output fell before the bench read it at 3.6 V
-----------------------------------------------------------------
At ff and 3.6 V (the fast corner and two crossed corners) the comparator
bench read every answer as not crossed 2 ns after the strobe fell, although
each answer was right 40 ns after it rose. Without an output latch the output
holds only until the precharge lifts the latch nodes, and there the strobe at
the devices trails its input by 1.5 ns while the 1u/0.4u precharge devices
lifted the nodes within 0.3 ns. The channel passed, because its capture edge
comes before the strobe falls. Precharge devices of 0.3u/6u hold the output
for 4.0 ns at ff, 3.6 V and -40 C and add 0.1 to 0.2 ns of decision time.

2.11 The buffer bench read the valid edge as power-down current
---------------------------------------------------------------
With the sample at the end of state 7 the ADC switch of the mux and buffer
bench opens at 4.5 us, inside the window from 4.4 to 4.6 us where the bench
averages the supply current after power-down, and the junction charge of the
switch read as -31.6 nA at the typical corner. The window now starts at
4.52 us, once the ADC's discharge switch has closed, and reads 0.13 nA there.
On the same bench (`signoff sim signoff/channel.toml mux_buf`, schematic) the
ADC level comes within 0.3 mV of its settled value 127, 137 and 122 ns after
the discharged 2 pF load connects at the typical, slow and fast corners. At
the sample instant it lies within 5 uV of a second run whose valid stays high
to the end of state 13, and readout_settling, which adds that run's own
change over its last 200 ns, reads 0.0002%, 0.0002% and 0.0012% of full
scale. The buffer keeps its 88 uA.

3. Channel
==========

3.1 Operating point of the whole channel failed
-----------------------------------------------
With pd high and every source at its final value, gmin and source stepping
failed. The bench fixture now ramps supplies, references and bias from zero
between 20 ns and 120 ns, so the run starts from a trivial operating point
and powers up through pd as the chip does.

3.2 Clock edges doubled the cost of a run
-----------------------------------------
Cell edges on the clock, in the bench's buffer and the sequencer wrapper's,
took half of all Newton iterations of a channel run while driving nothing
analog. The clock now enters the d_cosim bridge from a 100 Ohm source with
1 ns edges. Every other sequencer port keeps its kit buffer.

3.3 The ADC's own kick was read as the sample
---------------------------------------------
Sampling out at the instant valid crosses half the supply caught the kick of
the ADC switches, 150 mV high. The measurement reads out 2 ns before that
edge, which is the voltage the 2 pF holds when its switch opens.

3.4 The next level leaked into a counted frame
----------------------------------------------
With steps 10 ns before a frame boundary, the counted frame of a 30 nA level
took in 10 ns of the following 36 uA, which is a quarter of range 1. Steps
now fall in the middle of a frame, and a counted frame ends at least 0.5 us
before the next step.

3.5 The sequencer started during the supply ramp
------------------------------------------------
With the logic supply ramping too, the sequencer's input buffer read pd low
for the first 100 ns and the sequencer started a frame before the release.
Frames then began 0.56 us earlier than the benches assumed. The logic supply
is now up from the start, so pd holds the sequencer idle until it is
released.

3.6 The operating point failed with the logic supply up
-------------------------------------------------------
With the logic supply up and the analog supply at zero, a bench whose input
current started at its first level pulled the in node far below ground and
gmin and source stepping failed. The sense-mirror current now ramps up with
the analog supply over 120 ns.

3.7 The cell netlist stopped at a clock edge
--------------------------------------------
Every bench with the synthesised sequencer stopped at 1.9375 us with a time
step of 1e-20 s, at the 31st period of the clock, also with the sequencer
alone. Two breakpoints of the pulse source fell a rounding error apart there.
The clock source now starts 0.3 ns late, and the same deck runs through.

3.8 Self-heating of the npn13G2 gave NaN
----------------------------------------
The model's temperature limiter received NaN from the thermal node at zero
current and the operating point of the channel needed source stepping.
Self-heating is switched off on every unit, where it is worth well under a
millikelvin.

3.9 The recovery pull-down counted a pulse twice
------------------------------------------------
A 10 uA pulse of 100 ns (1.05 pC) drew 2.14 pC through the splitter, and in
the channel it read as range 2. The pull-down at in sinks its current while
the emitters still conduct, so the emitters supply that charge and the banks
count it. Charge that the emitters dump on the in node during a fall is
already counted, so a pull-down may only act while they are cut off. A
version that enabled the pull-down only with the emitters cut off, made its
current proportional to the error and held the zero capacitor at vpre
meanwhile, kept the pulse within 0.14% at the typical corner. It left the in
node 10 to 19 mV off after steps and 9.5 mV off 1.9 us after a release, and
the frame after a full-scale fall missed by 25 fC at the slow corner, so it was
not kept. The pull-down keyed to the OTA's lower clamp (note 1.13) replaced
it: on the recovery block bench a 1 pC pulse reads within 0.06% at the
typical, slow and fast corners.

3.10 The cell netlist is slow and fragile
-----------------------------------------
The synthesised sequencer alone costs 85 CPU seconds per simulated
microsecond, because all of its flip-flops switch on every clock edge. With
the 0.3 ns clock delay the power bench still stopped with a time step too
small, at 2.4378 us, again on a clock edge. With the gated logic rail it stops
50 to 80 ns after the release, where the sequencer leaves reset, with a 1 ns
step limit, with Gear integration and with the input present from the start;
ngspice names a bias or splitter npn13G2. The power bench therefore runs the
RTL under d_cosim, and only the pdcurrent bench carries the cell netlist.

3.11 KLU lost the operating point at the slow corner
----------------------------------------------------
KLU cut the matrix time of a channel run by half, 15% of the whole, but at the
slow corner every bench stopped at its first time point with the npn13G2 of
the bias replica in trouble. The benches are back on the Sparse solver, with
trapezoidal integration, which takes 18% fewer iterations than Gear. With
vcas held in power-down (note 3.22) and today's fixture KLU holds the slow
corner through the release, in 36 s against 68 s with Sparse over the first
1.2 us of the gain bench. The pivot threshold of note 3.24 gives most of that
gain without a change of solver. With both, KLU took 12% less CPU than Sparse
at the typical corner and 14% less at the slow one over the first 6 us of the
gain bench, with the same held voltages to 10 nV, and the channel
configuration uses it again. Two benches failed under it in the first
clean-clone run and keep Sparse in their decks: the noise bench, because
ngspice refuses .noise with KLU, and the loop bench, where the planted
shorted zero resistor lost its operating point at the slow corner, so the
fault went uncaught (on Sparse it reads 31.0 deg there).

3.12 A recovery comparator stuck on under mismatch
--------------------------------------------------
In 2 of the 20 mismatch samples of the gain bench, range 1 sat at its floor
with 0.42 uA of input, and range 2 read about 3 uA. The offset of a recovery
comparator in the OTA exceeds its deadband of a few millivolts, so its
pull-down sinks current from in all the time and the emitters supply it.
Together with note 3.9 this calls for a recovery that draws no current from
in while the emitters conduct and that has a margin against offset.

3.13 The pedestal settles too late at the typical corner
--------------------------------------------------------
At the typical corner the first valid sample after the first release, 3.99 us
after it, has a range-1 pedestal 4.7% low, and the next one lies within 1%
at 4.99 us. After the second release the sample at 4.96 us is still 1.1% off.
The zero capacitor's preset and the in node's tail after release both need
work. The fast corner wakes in 3.99 us.

3.14 The rail and the latch at power-up
---------------------------------------
A PMOS that switched the shifters' shared gate line to the logic rail fed
20 uA from the rail into vdd while vdd was still at zero, and the operating
point needed source stepping. Every shifter now pulls its low side through its
own input with its gate on the rail, and pdh holds each shifter while asleep.
pdh_b taken from an inverter of pdh rose with vdd ahead of the loaded pdh and
woke the analog blocks for about 20 ns during the ramp, so pdh_b is the latch
node itself.

3.15 The logic rail stayed up at 27 C
-------------------------------------
With the header off, the cells leaked too little to bring vddl down, and it
stayed at 1.2 V through power-down. An NMOS driven by pdh clamps the rail to
vss while asleep, which also puts every lv node at a known level.

3.16 The reset hold was too long at slow, then held half-way
------------------------------------------------------------
With 45 um of rhigh the reset hold took 88 ns at the slow corner, longer than
the 62.5 ns that keeps the first frame within three clocks; 27 um gives 59,
35 and 19 ns at the slow, typical and fast corners. A pull-down on rst_n
gated by the slow RC node fought the reset inverter for about 20 ns, so it is
gated by a sharp inverter of that node instead.

3.17 The first release from power-up needs eight frames
-------------------------------------------------------
The zero capacitor keeps the loop's level through a power-down, but at
power-up it starts discharged, and the input loop then needs about 7 us to
bring the range-1 pedestal within 1%. An always-on latch in qie_sleep comes
up cold with vdd and is set once the sequencer has run eight frames. While it
is cold, valid waits for the eighth frame after the release instead of the
third, and the functional benches keep their first level for those frames.

3.18 Frames started a clock later at the slow corner
----------------------------------------------------
The reset hold after a release takes 19 ns at the fast corner and 59 ns at the
slow one. Released at 0.51 us, the sequencer left reset after a clock edge at
the slow corner and before it at the others, so its frames started 62.5 ns
later there. Every input step then fell 50 ns before a swap instead of
12.5 ns after it, no frame held a single level, and the codes bench counted
ten of twelve levels with no sample. The benches release pd at 0.4925 us,
where the hold ends between the same two clock edges at every corner.

3.19 The collector nodes recharge slowly after a full-scale fall
----------------------------------------------------------------
With the fall at a frame boundary, the first frame that starts 1.0 us after
it read the 30 nA pedestal 2.9% of full scale high at the typical corner and
2.7% at the fast one, against the 1% that the channel bench allows. With the
fall in the middle of a frame, the frame that starts 1.5 us after it reads
within 0.01%. Between 36 uA and 30 nA each cascode's Vgs moves by about 0.2 V
in weak inversion, and the range's collector node, 27 collectors in range 1,
is recharged through the cascode at the range's own small current. The
channel bench places its fall in the middle of a frame, as the bench before it
did; the faster case is recorded here and is not met.

3.20 The ADC drive stopped ngspice at the first valid edge
----------------------------------------------------------
With the valid output now driven by a kit inverter on the gated rail, the
bench's ideal level shift of valid into the ADC switches stopped every
functional bench at the fast corner with a time step too small, at the first
valid edge after the cold wait, and the channel bench at typical at a later
one. Gear integration did not help. The bench's level shift now reaches the
switch gates through 5 kOhm and 200 fF, which gives 1 ns edges.

3.21 Range 1's top linearity level left the range at the fast corner
--------------------------------------------------------------------
At 0.87 times the nominal boundary, 1.288 uA, range 1's top level read range
2 at the fast corner, whose boundary lies near 1.29 uA, and the linearity
bench gave no figure. The top levels are now 0.8 times the boundary (range 2
0.78 times, so that the step into range 3's lead-in differs from its own).

3.22 Two mismatch samples stopped at the release
------------------------------------------------
In 2 of the 20 mismatch samples of the gain bench ngspice stopped with a time
step too small about 33 ns after the release, as the reset hold ended and the
bias mirrors came on. The npn13G2 that it named is only the first bipolar
whose current check fails: parking the replica nodes at ground moved the
stop to a splitter unit and to other samples. With vcas parked at ground in
power-down the collectors floated at zero bias and were pulled below ground
with the base. vcas is now held at the ibias diode level in power-down,
which keeps the collectors 0.5 to 0.7 V above the base, and all 20 samples
of a 1.5 us slice of the gain bench run through the release.

3.23 The splitter bench's sweep stopped at 36 uA on a fast, cold die
--------------------------------------------------------------------
At ff, 3.6 V and -40 C with fast passives Newton gave NaN in the bias
replica's npn13G2 at exactly 36 uA, and gmin stepping, source stepping and
the transient operating point all failed there, while 35.99 uA and 36.05 uA
converged with the same replica voltages. The circuit has its operating point
and the bench was at fault. Shunts of 1e15 Ohm on every node let every point
converge and move no figure at the locked corners by more than 0.0002% of a
share or 0.05 pA of leakage (1e12 Ohm moved the zero-input shares by 0.15%).

3.24 The slow corner cost twice the CPU in the matrix
-----------------------------------------------------
On a 2 us slice of the gain bench the slow corner took 119 s against 54 s at
the typical one with about the same iterations. Factorisation grew from 7.4 s
to 50.4 s with 18,871 fill-in entries against 3,670, and the operating point
needed gmin stepping. The cause is the temperature: tt at -40 C showed the
same fill-in and ss at 27 C did not. With every supply at zero at the first
factorisation the conductances of the off devices at -40 C lie below the
Sparse pivot threshold (1e-13), and the poor order is kept for the whole run.
With pivtol=1e-20 the slice took 47.9 s and printed the same voltages with
the same transient iterations and time points. It is set in the channel and
crossed configurations.

3.25 Wake-up after a power-down at the slow and fast corners
------------------------------------------------------------
With the zero-capacitor island floated through power-down (notes 1.10 to
1.12), the wake bench read 4.03 us at the typical corner, 5.05 us at the slow
one (the first valid sample 2.6% and 2.9% off) and 3.99 us at the fast one,
where the next sample was 1.8% and 1.6% off. A block bench with a long settled
stretch found three causes. The clamp reference (vf, vlo) started from zero
at each release and needed about 5 us on its 36 nA branches, and the lower
clamp's rest current on x followed it, so in drifted by 1.5 mV between 2 and
5 us after a release at the fast corner. Banks A and B hold range-1
pedestals 0.34 mV (1.6%) apart at the slow corner for good, while the bench
took its reference from one sample of one bank. The zero capacitor also lost
7.8 mV at power-down entry and the hold switch on in left it 1.1 mV low.

Two versions of the OTA were tried against these. An island isolated first at
entry, output branches parked on a follower replica, a half-size dummy on the
hold switch and a weak 1u/64u lower clamp put every window from 2.1 us after a
release within 0.26% on the block bench, but the weak clamp let vlo be
dragged during a full-scale fall, and the second frame after the fall read
-23% (typical) to -97% (fast). With the matched 1u/4u clamp the channel read
5.03 us at the slow corner, but two samples 1.1% off at the typical one and no
clean sample after the third release at the fast one. Neither was kept.

The clamp reference now runs from the ibias diode through power-down (about
0.1 uA from vdd), and the lower clamp is cut at its drain until the OTA's
output switches close, so the island still floats. On the block bench every
window from 3.1 us after a release lies within 0.1% at the slow and fast
corners (from -0.58% and +2.27%), and the cold start is clean from its sixth
window at the slow corner. The window from 2.1 us after a release still reads
+1.2% at the slow corner and -1.8% to -3.0% at the fast one in the channel
(`signoff sim signoff/channel.toml wake`, schematic), because the loop's own
slow root, restarted from the island's level, has not settled there. With
the clamp enabled by pd_b at the release instead, the slow corner read +0.8%
and +0.7% and met the row, but the typical corner read -1.2% after the short
power-down and missed it. The wake bench now compares each sample with the
settled pedestal of its own bank and prints the split (+1.5% at slow, -0.5%
at tt and fast).

3.26 The cell netlist stops as the logic rail rises
---------------------------------------------------
With the sequencer on cells the power bench stops 5.6 ns after the release,
with a time step of 1.25e-21 s, while vddl passes 0.5 V. The npn13G2 that
ngspice names is only the first device of its order: with every npn13G2
taken out it names node vcm at the same instant, so the whole solution goes
bad. Internal nodes of the cells float up to 0.36 V below ground while the
rail is near threshold. itl4 of 100, 1e15 Ohm shunts, nodesets and a 1 ns
step limit did not move the stop. An 8u soft-start header on pdh, with the
40u header turned on at the end of the reset hold, got past the rail edge,
but the run then stopped at the clock edge at 0.594 us, and the rail settled
3 to 5 ns after the reset ended. The power bench keeps the RTL under d_cosim.
Since the comparator's 0.3u/6u precharge (note 2.10), the cell-netlist decks
also fail their operating point at the typical corner. The pdcurrent bench
runs at the fast corner, the only one that its row names, with its time step
held to 0.5 ns since the clamp reference runs through power-down (2 ns with
KLU). With KLU the power bench on cells still failed its operating point at
the typical corner. With Sparse and 1e13 Ohm shunts it found one, but the
run stopped at 0.594 us, the first clock edge after the release, as before.

3.27 The first release after power-up
-------------------------------------
Every functional bench gives its first eight frames to the release from
power-up, because the sequencer marks no sample valid before the eighth
frame then. On the gain bench at 444 nA the range-1 held bank read 182 mV,
82 mV and -75 mV off its settled value in the first three frames at the
typical corner, -2.5 mV in the sixth and -0.36 mV in the seventh at the slow
one. A probe of the zero capacitor at the typical corner showed why: it starts
near zero, the OTA slews it at about 1 V/us once the output switches close
0.4 us after the release, x overshoots by 2.4 us, and z then settles with a
time constant of about 0.4 us. A preset of z from the follower of vf, enabled
only until the warm latch first sets, was tried against it (eight devices in
qie_ota and an inverter in qie_sleep). It moved no held value by more than
5 mV, because vf itself starts from zero with the supplies: it stood at
0.44 V at the release, 0.4 us after power-up, and reached 1.5 V only 3.5 us
later, charged through its 36 nA branch. The warm releases read exactly as
before. Not kept: a cold start as clean as a warm one would need vf up before
the release, so the seven-frame wait and the bench lengths stay, and the cost
of CI was cut with the solver instead (note 3.11).

3.28 A mismatch sample stopped at the release again
---------------------------------------------------
With the bus padding of note 4.5 in place, sample 9 of the 20 mismatch runs
of the gain bench stopped 29 ns after the release at a time step of 1e-20 s,
with the bias replica's npn13G2 named under KLU and a range-1 unit under
Sparse (clean-clone `.ci/run` of commit 4da12d9, then a 1.5 us slice of the
gain bench with `--samples 9`). The other 19 samples and every corner ran.
A shunt of 1e15 Ohm on every node did not help; Gear integration carried
all nine samples through the release at about 20% more CPU on that slice,
and the gain bench now uses it.

3.29 The first release after power-up reads frame 4 far off
-----------------------------------------------------------
Without the eight-frame wait, the wake bench (`signoff sim
signoff/channel.toml wake`, schematic) reads the sample of frame 4 after the
release from power-up 116% above the settled pedestal at the typical corner,
158% at the slow one and 40% at the fast one, while frame 4 after the other
two releases lies within 0.4% at every corner. At that release, 1.5 us after
the supplies, the zero capacitor and the OTA output still sit near 20 mV
against 1.2 to 1.85 V in operation, and vf stands at 0.69 V (typical), 0.53 V
(slow) and 0.79 V (fast) against 1.58, 1.78 and 1.22 V, because its 36 nA
branch charges it from zero (note 3.27). The start-up path and the cold
preset of notes 1.17 to 1.19, with the power-up hold t_PU of 2.5 us, are the
fix. With them the wake bench reads the sample of frame 4 after the release
from power-up within 1% at every corner (section 3 of the README).

3.30 The wake bench needs 24.3 us
---------------------------------
The wake bench must read frame 4 after each of three releases, the first
t_pu after the supplies, and each bank's settled pedestal needs three samples
read after frame 4 of a release that is not the cold one, six frames more. A
request acts only at the end of its frame, 0.5 us after the sample that it
follows. With t_pu at 1.5 us this adds up to 22.75 us before any power-down
between the first two releases, so the 23 us planned for the bench leaves no
room for a settled power-down. The bench takes 1.5 us of power-down and runs
24.27 us. Most nodes that move in power-down settle within 1 mV in its first
0.5 us, but the clamp reference (vf, vlo) and, at the fast corner, the
collector nodes still move at the second release. At the slow corner vf
rises about 0.4 mV per 100 ns there (1.8157 V after 1.0 us, 1.8179 V at the
release), at the fast corner it falls about 1 mV per 100 ns (1.2240 V to
1.2192 V) and the range-1 collector node about 3 mV per 100 ns (0.5602 V to
0.5472 V). A power-down long enough for them to settle does not fit in the
bench. The samples from 5 us after the last release give the settled
pedestals with a spread of 0.06%, 0.01% and 0.43% at the typical, slow and
fast corners. The largest is bank A at the fast corner, whose sample of
frame 5 reads 0.4% above those of frames 7 and 9.

3.31 Cold-start samples entered the settled references
------------------------------------------------------
Once valid marks frame 4 after the release from power-up, the charge-loss
bench took its pedestal, and the channel bench its settled reading at 30 nA,
from every sample of the first level, frames 4 to 9, of which the first are
up to 30 mV off (note 3.29). On the charge-loss bench at the typical corner
(`signoff sim signoff/channel.toml chargeloss --corner tt`, schematic) the
pedestal of all six samples read pulse_charge 7.06%. Both benches now take
them from the last two samples of that level, frames 8 and 9, the ones that
the eight-frame wait left, and the same run then reads pulse_charge 0.105%
and charge_loss 0.017%. At the slow and fast corners pulse_charge read 1.00%
and 5.86% with the old pedestal and reads 0.28% and 0.23% with the new one.

On the channel bench at the typical corner the old reference put the two
samples at 30 nA after the full-scale fall 1.59% and 1.54% of full scale
off, against 1% allowed. From frames 8 and 9 they read 0.09% and 0.04%, and
the bench counts no error. The sample of frame 4 reads 5.7% of full scale off
the nominal transfer there, inside the 15% band. At the slow and fast corners
the channel bench counts no error with either reference.

3.32 The cell netlist beside the RTL in the power bench
-------------------------------------------------------
On the gated rail the cell netlist stopped ngspice as the rail rose after
the release (note 3.26). The architecture, section 7, leaves another way for
that case, which was tried: the RTL under d_cosim drives the channel, and the
synthesised netlist runs beside it on a rail held at vddd from the start,
fed by the channel's clock, pd, reset and comparator outputs, with each
output loaded by the gate of a 4u/0.45u sg13_hv NMOS, about a driver's
shifter input, and its current counted with that of vddd. With the cells in
the deck the operating point failed under KLU and Sparse, so the runs
started from zero (uic) or with the cells' rail ramped with the supplies.
The configurations and where they stopped (`signoff sim
signoff/channel.toml power --corner tt`):

.. list-table::
   :header-rows: 1

   * - Solver and options
     - Core
     - Result
   * - KLU, from zero, 1 ns step limit
     - schematic
     - stopped at 6 ns
   * - Sparse, 1e13 Ohm shunts, from zero, 1 ns
     - schematic
     - stopped at a clock edge at 2.19 us
   * - the same with Gear
     - schematic
     - stopped at 1.47 us
   * - Sparse, 1e12 Ohm shunts, 50 iterations a point, from zero, 1 ns
     - schematic
     - ran through, 0.5575 mW, cells 0.0087 mW, 995 s for 6 us
   * - the same, release after t_PU
     - extracted
     - ran through, 0.558 mW, cells 0.008 mW, 790 s for 6.9 us, and 1,074 s
       with Gear
   * - KLU from zero with Gear, with and without 1e12 Ohm shunts, 1 ns
     - extracted
     - still running after 30 minutes of CPU, stopped by hand
   * - the same with no step limit, 2 ns, or reltol 2e-3
     - extracted
     - stopped 0.5 to 3.5 us after the release, a range-1 unit named
   * - KLU or Sparse, cells' rail ramped with the supplies
     - extracted
     - stopped 0.3 and 1.1 us after the release, a range-3 unit named
   * - Gated rail with these settings, from zero or from an operating point
     - extracted
     - stopped at 8 ns, or no operating point

In CI (clean-clone `.ci/run` of commit b5712f3) the run that had gone
through was stopped by its 20-minute time-out. It starts only after the
wake runs, 22 minutes into CI, because the runs start in the order of the
rows, so even with a longer time-out the whole CI would come to about 44 of
its 45 minutes. Every stop names an extracted unit, which runs with
self-heating (note 4.9), while the cells' edges hold the time step small. The
power bench keeps the RTL, as before, and prints its figure by supply; the
cell netlist's 0.008 mW is outside it, against 0.01 mW in the power budget.
Two separate runs, the channel with the RTL writing its clock, pd, reset and
comparator outputs, and the cell netlist alone replaying them, would keep
the cells away from the extracted units; that is not built.

3.33 The pdcurrent bench stopped in the supply ramp
---------------------------------------------------
With the sequencer's warm input gone and the extracted core in place, the
pdcurrent bench stopped at 38.9 ns, as vdd passed 0.7 V, with a time step of
2.5e-21 s and a splitter unit named, as note 1.20 had found with the warm
output removed. Taking out the warm output, which no longer drove anything,
moved the stop to the bias replica's npn13G2 at the same instant. A step
limit of 1 ns (136 s of analysis), 0.5 ns (209 s), Gear at 2 ns (100 s)
and Sparse from zero all ran through and read 0.555 uA to within 4 nA at the
fast corner (`signoff sim signoff/channel.toml pdcurrent --corner fast`), so
the bench runs on Gear at 2 ns.

3.34 The operating point failed at the slow corner
--------------------------------------------------
After the cold-start circuits and the state-7 sample came together, every
channel bench at the slow corner failed its operating point, with the
extracted core and with the schematic alike. The matrix was singular at the
warm latch node (cold), and with that node changed, at the start-up ramp in
qie_bias and inside the clamp level's rppd. At -40 C with vdd still at zero
these nodes hang on off devices alone. The same design with the old
sequencer, whose warm input loaded that net through its bridge, found its
operating point, so the margin was a matter of chance. Shunts of 1e15 Ohm
did not help, and 1e13 Ohm shunts on every node did (`signoff sim
signoff/channel.toml codes --corner slow`, extracted core). They draw 0.2 pA
at 2 V, which moves a held bank by 0.1 mV in a millisecond and the floating
zero capacitor by 0.06 mV, and they are set in the channel configuration.
The warm output of qie_sleep, which no longer drove anything, was removed.

3.35 The channel bench stopped at the release at the slow corner
----------------------------------------------------------------
On the trapezoidal rule, with the shunts of note 3.34, the channel bench at
the slow corner stopped 55 ns after the release, as the reset hold ended,
with a time step of 1.25e-20 s and a range-3 unit of the extracted core
named. The extracted units run with self-heating (note 4.9), which the kit's
model handles poorly at zero current and when cold. 50 iterations a time
point did not help, and Gear carried the bench through (same command at the
slow corner). The other functional benches had passed that release on the
trapezoidal rule, but every channel bench now runs on Gear, set in the
channel configuration, because a stop in CI fails the whole run.

3.36 The zero capacitor through a long power-down
-------------------------------------------------
The cold-start bench showed z 4.9 mV away after 10 us of power-down at the
typical corner, which would be far from the hold that the architecture
assumes if it were a leak. A variant of that bench with a 40 us warm
power-down (`benches/blocks/coldstart_tb.sp` with the second release moved,
run outside the project at tt and fast, schematic) shows a step at entry
and no drift after it. At the typical corner z lies 4.69 mV below its
operating level 0.2 us after entry, 4.88 mV after 3 us and 4.90 mV after
39 us. At the fast corner it lies 1.25, 1.00 and 1.25 mV above it after 0.2,
3 and 39 us, a drift of about 6 uV a microsecond at 125 C, or some 6 mV in a
millisecond, which by the table of note 1.19 would move frame 4 by about
0.15%; a millisecond of power-down was not simulated. After the 40 us the
windows that frame 4 integrates read +0.002% and +0.04% at the typical
corner and +0.04% and +0.24% at the fast one.

3.37 The first frame after a step
---------------------------------
The channel bench prints the memory of the first frame after its largest
rise (30 nA to 36 uA, read on range 4) and its largest fall (36 uA to 30 nA
in the middle of a frame, the first full frame after it on range 1), against
the settled reading at the same input. On the extracted core it read +3.3%,
+2.4% and +4.2% of full scale after the rise and -8.2%, -7.8% and -3.3%
after the fall at the typical, slow and fast corners (`make signoff` at
commit 6a5a234). A positive figure is a frame that read less charge than
the settled one. Each range's cascode runs in weak inversion, so its Vgs
moves by n Vt ln(I2 / I1) with the current, about 84 mV for range 1 between
30 nA and 1 uA, and the collector node with it. On a rise the node falls and
its capacitance, 27 collectors and 580 um of extracted wire in range 1,
gives up its charge to the emitter current instead of the bus, so the first
frame reads low; on a fall the cascode must lift the node again from the
bus. The bus itself, 38 fF or 2.3% of the held capacitance in range 1, adds
its share of the change in swing. The memory scales with the range's weight
apart from the wire, so equal steps cancel it in the gain and linearity
benches. The sample that feels it most in the channel bench is the first at
1.036 uA after 30 nA, judged on its first frame against the 15% band: it
lies 8.5%, 7.3% and 9.7% of full scale from the nominal transfer, so at
least 5.3% of the band is left and the cascodes stay as they are. After the
fall, the second full frame, which the bench judges, reads within 0.2% of
the settled one at every corner.

3.38 Bench lengths and CPU time
-------------------------------
Every functional bench now holds pd for t_PU (2.5 us) after the supplies,
releases it at 2.68 us, where the reset hold ends between the same two clock
edges at every corner, and starts its first frame 132.5 ns later. The first
three frames carry the first level and are never marked valid, so each bench
is four frames of lead-in shorter than with the eight-frame cold wait, less
the 2.19 us by which the release moved. The channel bench runs 20.4 us
(23.6 before), codes 18.4 (21.6), gain 14.4 (17.6), linearity 29.4 (32.6),
chargeloss 20.4 (22.6) and wake 25.3 (25.4, three releases instead of two).
The power bench, with the cell netlist beside the RTL, runs 6.9 us and is
the longest single run, 1,074 s of analysis. With the extracted core and
Gear integration a functional bench takes 11.8 to 15.7 CPU seconds a
simulated microsecond, against 20 to 25 in the last clean-clone CI, and
`make signoff` on the eight cores took 35.6 minutes of wall time, 173 CPU
minutes (commit 6a5a234). Every run but the power bench had ended after
29 minutes; the power bench comes last in the order of the rows and ran
alone for its last 13 minutes.

3.39 Wake-up after a long power-down and at the cold, fast crossing
-------------------------------------------------------------------
From the second power-down on, the zero-capacitor island floated, and at
125 C junction leakage moved z some 6 mV a millisecond toward 1.97 V. The
wake_long bench, which starts from the operating point asleep, found z at
1.965 V (fast) and 2.185 V (ss, 3.0 V, 125 C) against about 1.2 and 1.34 V
in operation, and read frame 4 at -14.3% and +5.0% of its bank's settled
pedestal, for a wake of 7.63 and 6.63 us. The cold preset, which held z on
the follower of vf until the warm latch set, lay 41 mV from the loop's own
level at ff, 3.6 V, -40 C, and the wake bench read frame 4 after the first
release +1.09% there (`signoff sim signoff/channel.toml wake_long` and
`wake --corner fast --at temp=-40` on the design of commit 338facd,
extracted core).

The follower's level carries four replica errors. On a variant of the
cold-start block bench run outside the project at twelve crossings of
process (tt, ss and ff with their own passives), supply and temperature,
schematic, the vcm copy at e0 lay 10 to 31 mV below in, the replica Vbe 1
to 6 mV low, the 0.5u/3.5u follower replica's Vgs -19 to +55 mV off that
of the 10u/0.5u follower (21 mV per volt of vdd, from the real follower's
drain), and the preset follower 1 to 13 mV high, -26 to +35 mV in all.

Each attempt below ran on that block bench variant unless a channel run is
named.

- The hold in every power-down alone fixed the long power-down at the fast
  corner (z 1.221 V at the release), but at ff, 3.6 V, -40 C the window of
  frame 4 read +0.97% after the first release and +0.74% after a warm one.
- A vcm copy at e0 from sinks of one geometry brought e0 within 2 to 5 mV
  of in, but the held level then lay up to 67 mV high through the follower
  replica alone, and the lower clamp's rest current would have grown about
  ninefold. Not kept.
- A trim of z on a Vbe replica whose emitters were switched onto in while
  in was held put the switch's channel charge into the frame, and the
  floating emitters leaked into in afterwards: -0.86% at tt, 3.6 V, 125 C.
- The trim ended as the output switches closed, with the OTA's branches
  parked on the preset follower. The branches moved that follower by up to
  100 mV while the bias came up, and the switches' gate charge still
  stepped z by 3 to 6 mV. Not kept.
- With the trim held until in is let go, the channel at the fast corner
  read frame 4 at -0.85%, -0.83% and -0.97% (`signoff sim
  signoff/channel.toml wake --corner fast`). in is held at vcm while the
  loop's own in sits 1.5 to 3 mV above it, where the OTA supplies the lower
  clamp's rest current, and its approach after the hold still ran into
  frame 4 at 125 C. With 26 fF instead of 54 fF on on_b, in is let go
  about 0.2 us earlier, and the same run read -0.46%, -0.41% and -0.50%.
- The replica's emitters on vcm in power-down alone let vbt rise to vdd
  while the loop ran, and the channel run at tt, 3.3 V, -40 C stopped at
  the next power-down. With vbt on the base while the loop ran, the run at
  fast, -40 C stopped at the release. The emitters now sit on vcm for good.
- With the trim amplifier's tail switched at its source, its floating nodes
  cost the loop bench its operating point at some crossed corners. Its
  tail gate switched on ib_ota defined them but kicked the OTA's bias as in
  was let go, and frame 4 at the fast corner read 0.3% further off
  (-0.78%). The tail now mirrors a diode of its own.
- With the tail grounded while the trim is off and the pair's well at its
  tail, the gate accumulated and loaded the base with its whole oxide, and
  on the recovery block bench the frame 2.5 us after a full-scale fall
  read -1.39% against -1.31% before at ff, 3.6 V, 125 C with slow
  passives. A transmission gate that connected the base to the pair only
  in the window gave -1.31%, but stopped ngspice at the release in 1 of
  the 20 mismatch samples of the gain bench in `make signoff`, and in 2 of
  20 with the gate parked at vbt while off. A pair of a quarter of the
  area read -1.32%, at twice the offset. The pair now sits on a well at
  vdd, where its gate loads the base with depletion only: -1.34% at that
  corner and +1.58% at ss, 3.0 V, 125 C (+1.65% before), and all 20
  mismatch samples ran (`signoff sim signoff/channel.toml gain --corner
  tt --samples 20`).

The design now holds z on the follower of vf in every power-down, and from
each release until in is let go drives z so that the base sits one Vbe
replica above vcm, through the real follower. The warm latch has no task
left and is gone, with the sequencer's warmed output. The hold adds 0.5 uA
and the replica 0.07 uA to the power-down current, and vcm carries the
replica's 36 nA. The operating point asleep of the wake_long bench is fragile
at the fast corner, with the extracted units at zero current and their
self-heating on (note 4.9): Newton's iteration ended on a NaN in their
temperature limit under KLU while the trim pair's well sat at its tail,
and under Sparse once it sat at vdd. The bench runs on KLU, as the other
channel benches do. A .nodeset of in helped the loop bench at the crossed
corners but cost the planted shorted zero resistor its operating point at
tt, so the loop bench stays as it was.

In `make signoff` at commit 11b6d88 (extracted core) frame 4 read -0.48%
after the long power-down at the fast corner and -0.24% at ss, 3.0 V,
125 C, +0.07% at worst after the releases at ff, 3.6 V, -40 C, and -0.60%
at worst at the fast corner, for a wake of 4.63 to 4.64 us everywhere. The
power-down current at the fast corner is 0.619 uA. On `make crossed`
(block benches, schematic) the windows from 3.1 us after a release lay
within 0.71% of settled at every crossing (-1.28% before), and the trim
left z within 6.5 mV of the loop's own level. The split bench at ff,
3.6 V, -40 C found no operating point at zero input until a .nodeset of
in at vcm, and still finds none with 36 uA and range 1 at the floor; that
stays on the pending list.

4. Splitter core
================

4.1 Bus padding leaked into range 4 at the fast corner
------------------------------------------------------
On the core bench (`signoff sim signoff/core.toml core --corner fast`,
schematic) range 4 read 29.7% above its weight at 30 nA. The off NMOS that
pad buses 2 to 4 had their source at vss and leaked 0.19, 0.25 and 0.27 nA
into their buses at 125 C, against range 4's 0.75 nA there, while the clamps
added 0.6 pA at 2.1 V. With drain and source of each padding device on its
bus and half the width, the leakage falls to 1.5 pA, the figure to 0.17%
(0.004% at tt), and the four buses stay within 0.6% of each other in
capacitance on the splitter bench at tt.

4.2 The first drawn array sat on the resistor block
----------------------------------------------------
The first GDS placed the unit array over the emitter resistors because the
array origin had a sign error, so DRC failed everywhere and LVS found base
shorted to vss. The origin was corrected.

4.3 DRC on the drawn core
-------------------------
The clamp's gate landing on Metal1 was 0.084 um2, under the 0.09 um2 of
M1.d, and is now 0.21 x 0.46 um. Contacts doubled where the vertical
substrate bands crossed the outer band of the array (Cnt.b), so the band
contacts stop 0.7 um short of it. The via pads of a short fan-out jog left
Metal2 and Metal1 notches (M2.b, M1.b), so jogs and stubs are drawn as wide
as their pads. Padding devices taller than the clamp row ran into the vdd
and vss rails and shorted two buses to vss, so the row's height follows the
tallest padding device.

4.4 Coupling between the core's buses and collectors
----------------------------------------------------
Bus tracks running the whole width coupled 11 fF between neighbouring buses
and loaded each with 20 to 30 fF. Each range's clamp and padding device now
sit over its own cascode on a vertical riser, which leaves 6 to 8 fF of wire
on a bus and no bus-to-bus coupling. Collector tracks at 0.6 um pitch coupled
85 fF to their neighbours, 50 fF at 0.8 um, and the c4 track's 25 fF to the
base track fell to 16 fF with the base track under the emitter pad.

4.5 Bus capacitance of the drawn core
-------------------------------------
On the extracted core the four buses differed by 20% at tt on the splitter
bench, because the 27 drain strips of the range-1 cascode couple to its
gates, which the schematic does not see. The padding devices were widened
to 10.88u, 14.6u and 15.8u, which puts the drawn buses within 0.02% of each
other at tt, 2.1% at slow and 2.6% at fast. Those figures give each padding
source its drain's junction: Magic hands a device whose source and drain
share a net the whole metal1 area of that net as its source junction, about
4.5 fF too much a bus, and on its own netlist the buses read 16% apart
(pending, as a fault of the extraction). On the schematic, which the channel
benches still simulate, bus 1 now carries up to 6 fF less than the others.
Emitter nets carry labels e1 to e40 in the layout, so the extracted netlist
keeps the schematic's names for probes.

4.6 Bus padding removed
-----------------------
Since the range bus is never reset, a range swings by Q / C_held in steady
state and in a walk of equal steps, and its bus only adds a memory of the
frame before. The padding of notes 4.1 and 4.5 therefore equalised nothing
that the gains depend on, leaked at 125 C and was extracted with junction
that is not drawn. xmp2 to xmp4 are gone from the schematic and the layout,
the clamp slots are 4.4 um instead of 9 um, and every range keeps the same
bank. `signoff run signoff/core.toml` then passed DRC, LVS and the planted
fault, with core_split at 0.0019% (tt), 0.00007% (slow) and 0.068% (fast) on
the extracted core, against 0.389% at fast with the padding.

4.7 The headroom bench lost its probes
--------------------------------------
The headroom bench read vds and vdss of each merged cascode by instance name
(@n.xsplit.xmc1 to xmc4). The extracted core has no such devices, since its
devices are renumbered and each cascode is a row of separate 1u/1u fingers.
The bench now takes Vds from each bus to its collector node and Vdsat from a
bench-only 1u/1u finger per range. Its gate, drain and source follow
xsplit.vcg, the bus and the collector node through voltage-controlled
sources, so it takes no current from the core and sits at the same bias as
each finger. On the extracted core (`signoff sim signoff/channel.toml
headroom`) the least margin is 121.6 mV at tt, 40.1 mV at slow and 233.5 mV
at fast, as on the schematic in the last clean-clone run (121, 40, 234).

4.8 Range 1's boundary lay 5% low with the old bank
---------------------------------------------------
On the extracted core with the 32.85 um bank, the gain bench at tt (`signoff
sim signoff/channel.toml gain --corner tt`, Gear) printed full scales of
1.466, 4.553, 13.80 and 41.61 uA. The bench reads each held bank when the
sample is taken, after the mux bus, precharged to vrst, has shared its
charge, so every printed full scale lies 4.1% above the current at which the
comparator trips. Read from the same run in state 2, before the mux closes,
the boundaries were 1.406, 4.373, 13.26 and 39.98 uA. Range 1 lay 5.0% low
because its 61 nA pedestal is 4% of its span, and C_held was 1.628 pF at tt
(cint_tb, extracted core). A 32.93 um bank gives C_held 1.636 pF, and the
gain bench at tt (trapezoidal rule, extracted core) then prints 1.473,
4.574, 13.87 and 41.80 uA, with 1.413, 4.394, 13.32 and 40.17 uA in state 2.
Both readings lie within 5% of nominal, with about 0.5% to spare at range 1
in state 2 and at range 4 in the printed figure. The printed full scales are
not the boundaries that the codes bench meets, which lie about 4% lower.

4.9 The extracted units run with self-heating
---------------------------------------------
The schematic switches self-heating off on every unit (note 3.8), but an
instance parameter does not reach the extracted netlist: its 81 npn13G2,
41 dummies at zero current among them, take the kit's default selft=1. At a
microwatt a unit the heating stays well under a millikelvin. Every channel
run on the extracted core that the README lists ran through with it, the
dummies included, but the zero-current NaN of note 3.8 may come back there.

4.10 Range 1's bus is 2.3% of the held capacitance
--------------------------------------------------
cint_tb on the extracted core gives range 1's bus 37.7 fF at tt, 2.3% of
C_held, from the share that the fresh bank takes at the swap (38.1 fF at
slow and 36.9 fF at fast). The bus carries 27 cascode drain strips with
their gate overlap, the 20u clamp's source junction, four bank switches and
8.3 fF of wire. It is memory only, which the gain bench's equal steps
cancel, but the architecture (section 4) keeps every bus under 2% of C_held.
Not fixed in this build.

4.11 The gain bench back on the trapezoidal rule
------------------------------------------------
With the padding gone and the extracted core in the channel, the gain bench
ran through under the trapezoidal rule at tt, slow and fast, and in mismatch
samples 1 to 9 at tt, sample 9 included (`signoff sim signoff/channel.toml
gain --corner tt --samples 9`, then `--corner slow,fast`). At tt it took
52,823 Newton iterations and 14,679 time points, against 62,058 and 16,961
under Gear, so Gear (note 3.28) is dropped. Samples 10 to 20 were not run
under the trapezoidal rule before the change. Gear came back for every
channel bench with note 3.35.
