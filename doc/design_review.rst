.. ----------------------------------------------------------------------------
.. design_review.rst    findings of the design review and their cover
.. ----------------------------------------------------------------------------

=======================================
Design review of the channel
=======================================

1. Findings
===========

The plan was reviewed before design work by reviewers who worked concrete
cases through it by hand. The table below holds the nine serious faults that
they showed, the fix that the design carries, and the run that covers each.
A cover marked *later* belongs to a part that is not built yet and stands on
the pending list.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Fast corner, zero input, first release after a long power-down: the
       loop's slow root near the zero leaves the first clean sample near
       6 to 8 us.
     - breaks wake
     - The OTA's zero capacitor is held at vpre, a replica of its zero-input
       level, during power-down, so the loop starts settled.
     - wake bench, first release with the zero capacitor discharged, at
       every corner (now)
   * - R2
     - Wake-up measured to the end of the frame, 0.9 us early, with no wait
       for the frame boundary or the read-out.
     - no margin on wake
     - wake_us runs to the falling edge of valid that carries the first clean
       sample, and the bench releases pd at two clock phases.
     - wake bench (now)
   * - R3
     - Typical corner, 36 uA to 30 nA in 5 ns: the in node rises and drains
       only through the bias, so the samples after the step read 0 to 303 fC
       against 81 fC.
     - breaks channel
     - Recovery comparators in the OTA slew the zero capacitor and pull in
       down while it is outside a deadband around vcm.
     - channel bench, full-scale fall and rise, and chargeloss bench (now)
   * - R4
     - Fast corner, 35.97 uA: comparator 4 can trip on offset and a priority
       encoder that defaults to range 1 answers range 1.
     - breaks range_code
     - The sequencer chooses range 4 whenever ranges 1 to 3 crossed;
       comparator 4 is an overload flag only.
     - codes bench at the fast corner and the channel bench's 45 uA level
       (now); sequencer testbench (later)
   * - R5
     - Fast corner, 125 C, range 1 at 95% of its span: the clamp still
       sources 170 to 430 nA at 1.78 V and bends the top of the range.
     - breaks residual
     - Floor at vthr - 0.40 V, collectors at 1.15 V, transmission-gate
       integrate switches.
     - linearity bench at the fast corner (now)
   * - R6
     - Slow corner, 5.20 uA: injection of an unmatched sampling gate reads
       range 2 as not crossed.
     - breaks range_code
     - Held bank and vthr are sampled through identical gates onto identical
       nodes.
     - codes bench at the slow corner (now); comparator offset in the
       mismatch run (later)
   * - R7
     - pd rising in state 4 resets the sequencer at once and the ADC samples
       a recovering out; mux, valid and reset switched on one edge.
     - breaks function
     - pd acts at the end of state 15; mux gates open half a state after
       valid falls; the reset takes state 15.
     - wake bench (now); sequencer testbench with pd at every state (later)
   * - R8
     - Fast corner, power-down with the clock running: an RTL enable becomes
       recirculating muxes and draws about 5 uA.
     - breaks pd_current
     - A kit latch and AND gate are instantiated in the RTL as the clock
       gate and kept through synthesis.
     - pdcurrent bench at the fast corner on the synthesised netlist (now);
       flow run (later)
   * - R9
     - The planned runs need 12.5 CPU seconds per simulated microsecond on
       eight cores, against a 30-minute aim.
     - breaks CI time
     - Functional benches run the RTL under d_cosim; wake, power and
       pdcurrent run the cell netlist.
     - CPU time per bench, recorded in the README (now)

2. Cases from a second reading
==============================

Three more cases came from a second reading of the plan. Each was checked
against the design as built.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - No.
     - Case
     - Fix
     - Covered by
   * - C1
     - After a full-scale fall the in node stays high for microseconds, and a
       15% tolerance lets the channel bench pass it.
     - Pull-down at in, switched by the OTA's recovery comparator only while
       in lies above vcm.
     - channel bench: samples at 30 nA after the fall must lie within 1% of
       full scale of the settled reading
   * - C2
     - valid marks three samples after every release whose banks integrated
       before the analog settled.
     - The sequencer keeps valid low for the first three read-outs after a
       release.
     - wake bench: row wake_valid_clean counts valid samples whose pedestal
       is more than 1% from settled
   * - C3
     - A 6 x 8 core array cannot hold any of the odd-sized ranges in common
       centroid, and DRC, LVS and extraction would all pass it.
     - A 7 x 7 array with range 4 in the centre cell, nine dummies among the
       units and a ring of dummy units around it; the layout script checks
       that each range's coordinates sum to zero in both axes.
     - layout/qie_split.py checks each range's sums before it writes the
       GDS and exits with an error otherwise; `signoff run
       signoff/core.toml` (DRC, LVS, core_split on the extracted core)

C1 is now covered without the pull-down that caused it to pass before: the
recovery pull-down acts only with the emitters cut off, and the channel bench
judges the 30 nA frame that starts 1.5 us after the full-scale fall against
1% of full scale. A frame that starts 1.0 us after such a fall is still off by
about 3% of full scale, which design note 3.19 records. For C2 the sequencer
marks the fourth frame after every release as the first valid one, the release
from power-up included, and the wake bench counts every valid sample.

3. Second review, after the first build
=======================================

The first build was measured and the plan revised, and the revised plan was
read again against the specification by hand. The table holds the eight
findings, the fix in the design and the run that covers each. Figures of
those runs are in the README.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A 10 uA, 100 ns pulse read about twice its charge, and a recovery
       comparator with a mirror-ratio deadband stuck on in 2 of 20 mismatch
       samples.
     - breaks charge_loss and the mismatch run
     - The deadband comparators are gone. A 1.25 uA pull-down at in is switched
       only while the OTA's lower output clamp carries more than 150 nA,
       which happens only with the emitters cut off.
     - chargeloss bench (rows pulse_charge and charge_loss) at every corner;
       gain bench in the 20-sample mismatch run
   * - S2
     - Logic leakage alone gave 2.83 uA from vddd at the fast corner.
     - breaks pd_current
     - qie_sleep gates the logic rail vddl with an sg13_hv header and holds
       every level shifter at its power-down level from an always-on latch.
     - pdcurrent bench at the fast corner with the sequencer as cells,
       printed by supply
   * - S3
     - Power-down left the banks unreset, and at the first power-up the
       banks started at 0 V and dragged the collectors down.
     - breaks wake, saturates the splitter
     - The reset switches of both banks are held on through power-down and
       from power-up by the shifters' power-down levels; valid marks no
       frame before the fourth after any release.
     - wake bench (every valid sample counted); headroom bench
   * - S4
     - The first clean sample came at 5.98 us at typical, because the zero
       capacitor's replica preset missed the loop's own level by about
       10 mV.
     - breaks wake
     - The zero capacitor is held in every power-down and trimmed after
       each release (T8). The clamp reference runs
       through power-down from the ibias diode, and the lower clamp is cut
       at its drain until the output switches close. The rail and reset
       take 35 ns at typical and 59 ns at slow. The first frame marked valid
       after a release is the fourth (T3, T4).
     - wake bench at every corner, a release after a settled power-down and
       one a few clocks after the latch set
   * - S5
     - Two frames a level judged every level on one bank, so a bank error
       never showed.
     - hides a bank error
     - Gain and linearity walk each range in equal steps, one frame a level,
       and judge levels that follow an equal step on alternate banks.
     - gain and linearity benches; the model fault comes with the model
   * - S6
     - CI took 84 minutes at 32 CPU seconds per simulated microsecond.
     - breaks the 45-minute limit
     - One cascode a range, a comparator without its output latch, drivers
       without lv inverters and the d_cosim ports on single inverters; KLU
       and a 1e-20 pivot threshold.
     - CPU time of each bench in the CI log, recorded in the README; the
       clean-clone `.ci/run` of commit 36e40e8 took 43 minutes 54 seconds
   * - S7
     - The boundaries moved about 13% at the slow corner, because the bus
       and comparator added 3.5% to the bank capacitance.
     - erodes range_code
     - The bank capacitor was sized for a whole capacitance of 1.670 pF at
       typical, since replaced by the held capacitance of T1; the channel
       bench judges against the transfer at the corner's capacitance.
     - full-scale current of each range, printed by the gain bench at
       every corner
   * - S8
     - Smaller corrections: pd is no logic reset, the second wake release
       comes after the latch sets, the 20 mismatch samples run at typical.
     - none
     - Taken into the benches as described.
     - wake bench; gain_ratio_mismatch at typical

4. Third review, after the corners build
========================================

The plan was revised after the corners build and read again by hand. The table
holds the seven findings and one found later in simulation (T8), the fix in
the design and the run that covers each. Figures of those runs are in the
README and the design notes.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - Banks trimmed to equal whole capacitance read ranges 1 and 4 +0.91%
       and -0.48% off the mean, because in steady state and in equal steps
       a range swings by its charge over the held capacitance alone.
     - erodes gain_ratio
     - The bus padding is gone from the core's schematic and layout. Every
       range has the same bank, 32.93 um square, for a held capacitance of
       1.636 pF at typical, which puts the boundaries at typical within 5%
       of nominal.
     - gain_ratio at every corner and gain_ratio_mismatch, on the extracted
       core; core_split; the model's per-range C_held and C_bus come with
       the model (pending)
   * - T2
     - A model with one integrating capacitance a range reads the range-1
       gain of an equal-step walk about 1.9% low.
     - breaks model_agreement
     - The model keeps C_held and C_bus a range and starts each frame from
       the shared bus voltage.
     - model_agreement at every corner; the model is not built yet
       (pending)
   * - T3
     - From the plan's figures, frame 4 after a release could read 1.1% off
       at the fast corner, and a wake bench with one settled sample a bank
       had read it 0.79% off there.
     - erodes wake
     - The wake bench releases pd three times at three clock phases, prints
       every sample's offset and takes each bank's settled pedestal from the
       mean of three samples read 5 us or more after the last release, with
       their spread.
     - wake and wake_valid_clean at every corner
   * - T4
     - Without a bit that remembers the first run, the cold preset of the
       zero capacitor acts in every power-down, where it overwrites the
       loop's own level with a replica's, or never.
     - breaks wake or pd_current
     - The preset holds z on the follower of vf at 0.5 uA through every
       power-down, after a start-up that brings vf and vlo up within t_PU
       (2.5 us), and a trim after each release removes the replica's offset
       (T8). The warm latch is gone.
     - wake and wake_valid_clean at every corner, the first release after
       power-up included; pd_current at the fast corner, which measures the
       hold; the cold-start block bench
   * - T5
     - With t_PU, four unmarked frames and the extracted core, the bench
       lengths of the plan did not close the 45-minute budget.
     - cost against the 45-minute limit
     - Every functional bench has four frames of lead-in less, and the 20
       mismatch samples stay. A functional bench now costs 11.8 to 15.7 CPU
       seconds a simulated microsecond on the extracted core, under Gear
       integration.
     - CPU time of each bench in the CI log, recorded in the README
   * - T6
     - The first frame after a rise from 60 nA to 85% of range 1 read 6%
       (typical) and 12% (fast) of full scale off the settled frame, where
       the plan assumed 2% from the bus.
     - erodes channel
     - The cause is the cascodes' weak-inversion Vgs moving the collector
       nodes (design note 3.37). The channel bench prints the memory after
       its largest rise and fall, and its first sample after the rise from
       30 nA to 1.036 uA keeps at least 5.3% of the 15% band on the
       extracted core, so the cascodes are not regulated.
     - channel at every corner on the extracted core, with memory_rise_pct
       and memory_fall_pct printed
   * - T7
     - The buffer must settle into the 2 pF load within 0.25 us of its
       connection, kick included, once the sample moves to the end of state 7.
       The fix of S7 gives way to T1.
     - none
     - Checked on the mux and buffer bench against a settled reference run.
       C_held is sized for the boundaries at typical (T1).
     - readout_settling at every corner (mux_buf bench); the full-scale
       current of each range printed by the gain bench
   * - T8
     - A long power-down at 125 C leaked z to 1.97 V; the cold preset sat
       41 mV off at ff, 3.6 V, -40 C.
     - breaks wake
     - z held in every power-down, then trimmed on a Vbe replica (note 3.39).
     - wake_long; wake_fast_cold
