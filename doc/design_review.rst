Design review
=============

The plan was checked against the specification and the locked limits before any circuit was
drawn, by working concrete cases through it with first-order calculations (headroom, range,
stability and start-up at the worst corner, the sequencer's sequences, the CPU time of the longest
run). Nothing was simulated at that stage. A second reading of the plan and the specification
followed, and a third table covers a reading of the first cut with its simulation results. Each
finding below was shown with a concrete failing case.
The fixes of the first two tables are built into the first cut, and those of the third into the
drawn output stages. The last column names the run or test that covers each finding today; a
finding whose check is not built yet says so and stands on signoff/pending.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - A series burst gate leaves the 1:100 tail at Vds = 0 while BEN is low. At burst-on it takes
       back 30 to 40 fC of channel charge from a gate bypass sized for a 20 ns code step, so the
       current overshoots by 12 to 40% and burst-on misses 4 ns.
     - serious
     - Burst steering pairs send both tail currents to OUTB while BEN is low, so the tails never
       leave saturation.
     - burst bench at every corner (t_on_ns, mirror_kick_mv)
   * - R2
     - OUT falls about 2 V at burst-on and pulls about 2 pC through the cascodes' Cgd. On a few pF
       VCASN falls by 0.4 V and the stack drops out for 5 to 10 ns.
     - serious
     - At least 100 pF of MIM on VCASN beside the cascodes, and a replica near 100 uA that still
       charges it within 2 us.
     - burst bench (vcasn_dip_mv), startup bench
   * - R3
     - The falling calibration edge inside each data period was integrated. With mon_ref 0.5 to
       1 ns ahead of the light, the extinction-ratio loop locks 0.56 to 1.2 dB high.
     - serious
     - The integrator holds while CLK is high, the 20 ns after each edge.
     - lock_er at every corner, and ``make r3`` (1 ns more in mon_ref's DATA path at tt)
   * - R4
     - A code loaded 20 ns after the strobe settles inside the next measured period, so the
       dither spans three codes (10.86 dB at tt, 9.11 dB at ss_cold).
     - serious
     - One decision takes three comparator periods, with 40 ns of settling before the next
       measured period.
     - system bench (codes at each load); logic bench, case 7 and the timing check of every
       decision
   * - R5
     - The gm stage's own offset (8.5 mV at 3 sigma) takes the static error to 3.5 to 4.2% and
       moves the extinction-ratio lock by 0.45 dB.
     - serious
     - The gm stage is chopped by a second swap that always follows DATA.
     - offset bench over 30 samples (static_error, each contributor printed)
   * - R6
     - At -40 C one trade is 0.65 dB and one bias LSB 0.26 dB, so ending one step off each way
       leaves 0.05 dB for every systematic error.
     - serious
     - Each phase ends by choosing the nearer of its two dither codes from the sign of a sum over
       one period at each.
     - lock_er at ss_cold with both code offsets; logic bench, case 6 and the choice check of
       every window (see L1)
   * - R7
     - A registered CALSEL stays high when CLK stops with CAL, and a synchronous reset with CLK
       stopped leaves the codes unknown.
     - serious
     - CALSEL is the AND of CAL and the window flag, and RST_N asserts asynchronously.
     - system bench (CLK stops with CAL); logic bench, cases 2 and 3; reset test
   * - R8
     - From 8 LSB low at 85 C the bias code stops at 63 in the first phase (it wants 65.6).
     - minor
     - A final bias trim phase.
     - lock_mean at ff_hot with code_offset = -8
   * - R9
     - A first reference's loop sign, read literally, would run away.
     - minor
     - The sign chain is written out in the sequencer.
     - lock rows; logic bench, case 1 (both signs at three temperatures) and the move check of
       every decision
   * - R10
     - An nfet_01v8 input pair at 0.8 V of common mode and -40 C leaves under 0.1 V for its tail.
     - minor
     - nfet_01v8_lvt input pair.
     - burst bench at ss_cold with 0.8 V of common mode
   * - R11
     - At ss_cold D and DB cross near 0.81 V, both switches are off at the crossing and the tail
       drain steps at every edge.
     - minor
     - The last taper stage is skewed for a crossing near 1.2 V.
     - burst bench at ss_cold (rise_ns, fall_ns, tail_drain_min_v)
   * - R12
     - The level shifter and VDDIO buffer take about 1.1 ns at ss_cold.
     - minor
     - The burst-on budget gives that path 1.2 ns.
     - burst_on at ss_cold
   * - R13
     - Pulse-width distortion is invisible to the 12.5 MHz calibration and moves a burst's power
       by 1.6% per 100 ps.
     - minor
     - A budget of 0.2 ns at every corner.
     - burst bench (width_high_ns, width_low_ns), function rows
   * - R14
     - The offset bench was counted at three corners.
     - none
     - signoff runs sampled rows at the typical corner only, so no change.
     - not applicable

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - C1
     - The host stops CLK after a good calibration and then drops CAL. With no edge while CAL is
       low, the window flag and done state stay set, so the next window never starts and 25 C
       codes stay in use at 85 C (3.1 mW instead of 4 mW).
     - serious
     - The window flag and the search state, not the codes, clear asynchronously while CAL is
       low and release on CLK.
     - logic bench, case 4 (two windows with CLK stopped between them)
   * - C2
     - The comparator period between the two measured periods of a nearer-code choice is not
       reset, so its CLK-low half adds one data polarity to the sum. In an 85 C case this picks
       the farther code, 0.7 trade off.
     - serious
     - The sequencer drives HOLD through that whole comparator period, and the integrator's hold
       switch stays open while CLK or HOLD is high.
     - system bench at every corner (lock_er); logic bench, HOLD check of every window
   * - C3
     - A window that ends early leaves mid-search codes on the DACs, for example bias 54 after
       the first decision (0.64 dB high) or codes 22 and 49 after the first trade (about 20 dB).
     - serious
     - The codes of the last completed search are kept in a second register, loaded at reset and
       written only when a search finishes, and drive the DACs whenever no search runs.
     - logic bench, case 5 (a window cut short)
   * - C4
     - The TIA offset is not chopped in the average-power phase and the final trim, so it moves
       both light levels. 1.08 uA at 3 sigma gives 10.24 dB, and with 0.46 dB of quantization
       and 0.5 dB of systematic error the budget reaches 1.20 dB against 1 dB.
     - serious
     - The extinction-ratio budget carries a 0.24 dB offset term and 0.25 dB of systematic
       error. The offset bench also finds the extinction-ratio flip point of every mismatch
       sample, with the mean held at that sample's own power flip point.
     - offset bench over 30 samples (er_offset_db, row offset_er of the project's configuration)

First-cut review
----------------

The first cut was read against the specification with its simulation results, and its short
benches were run at four crossings of the specification's ranges (doc/runs/crossed.txt). X1 to
X3 come from those crossed runs.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - D1
     - With both codes at 63, BEN high, data high and OUT at 1.5 V, OUT sank 15.28 mA at tt,
       14.58 mA at ss_cold and 15.54 mA at ff_hot against 15.75 mA, and code 40 gave 7.49 mA of
       modulation at ss_cold. The DACs were within 0.5%. The output mirrors' diodes sat under a
       narrow one-device replica, 15 to 42 mV above their tails, whose L = 0.2 um devices work
       near the edge of saturation.
     - serious
     - The tail and every device on the on-state path are arrays of whole fingers of a replica
       stack under the diode, with the replica gates at VDD, the driven level. The steering and
       switch devices are about twice as wide (doc/notes/output-mirror-ratio.md).
     - rows dac_bias_full_scale and dac_mod_full_scale (within 3%) at every corner and crossed
       corner, burst_modulation (code 40 within 3% of 8.0 mA) at every corner
   * - D2
     - The specification's 0.8 V compliance had no row. A DC sweep at full scale gave 0.6 to
       1.3% less current at 0.8 V than at 1.5 V, and the drawn stages could move it.
     - serious
     - No design change was needed. Rows were added on the whole output and on each drawn block.
     - row compliance (dac bench) at every corner and crossed corner; the compliance row of
       signoff/mod_stage.toml and signoff/bias_stage.toml on the extracted blocks
   * - D3
     - The monitor TIA's closed-loop bandwidth was 26.2 MHz at tt, 21.3 MHz at ss_cold and
       32.5 MHz at ff_hot against 30 MHz, which leaves a settling residue in the 20 ns window of
       the extinction-ratio measurement.
     - serious
     - The Rz-Cc zero now cancels the input pole and C_F is 0.25 pF, so the loop crossover
       sets the bandwidth: at least 42 MHz and 71 degrees at every corner and crossed corner,
       with no added current (doc/notes/tia-bandwidth.md).
     - row tia_bandwidth (at least 30 MHz) at every corner and crossed corner; the tia bench
       prints the phase margin with 4 pF of photodiode for review
   * - D4
     - This document said that the plan was reviewed by hand, which describes a person rather
       than what was checked.
     - minor
     - The introduction now says what was read and checked.
     - not applicable
   * - D5
     - The new carry-step rows failed on the first run of 30 mismatch samples: 0.47 LSB (bias)
       and 1.55 LSB (modulation) against 0.5 to 1.5 LSB, with a sigma of 0.24 LSB.
     - serious
     - Each DAC unit is a 2 um by 4 um finger at 0.3 V of overdrive, which halves its current
       mismatch for the same gate area (doc/notes/dac6-carry-mismatch.md).
     - rows dac_bias_carry and dac_mod_carry over 30 samples, every sample
   * - X1
     - At ss, 85 C and 1.62 V the 100 um switch dropped 0.26 V at 12.6 mA and the mod tail
       drain fell to 0.12 V. Both full-scale rows missed at ss_hot, ff_hot_lowv and
       ss_cold_fastrc (both codes at 63: 14.76 to 14.86 mA against 15.75 mA).
     - serious
     - The D1 fix. The mod tail drain now sits at 0.33 V there.
     - the crossed configuration (dac, burst, startup and tia rows at four crossed corners)
   * - X2
     - The TIA gave 19.6 MHz at ff_hot_lowv (fast devices, slow passives, 1.62 V) and 25.2 MHz
       at ss_hot.
     - serious
     - The D3 fix.
     - row tia_bandwidth of the crossed configuration
   * - X3
     - The whole circuit at ss_hot from codes 8 LSB low locked 6.7% low in mean power and
       2.08 dB high in extinction ratio, with the starved output stage of X1. The trades left
       the mean light low, and the final trim, which reaches 7 LSB, ran out at bias code 43.
     - serious
     - The D1 fix. From the same start the whole circuit, with both output stages extracted,
       then locked 0.84% low and 0.65 dB low, and with the L1 fix of the sequencer 0.11% and
       0.44 dB low. From 8 LSB high it locks 0.13% and 0.06 dB low.
     - ``make crossed`` (system bench at ss_hot from both code offsets, recorded in
       doc/runs/crossed.txt); too long for CI

Model and logic
---------------

The logic bench runs the sequencer against the model's plant and checks every decision of every
window. Its first runs found one fault in the sequencer.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - L1
     - The switch of each nearer-code choice went back to the code before the last step, which
       can lie on the same side of the target, so the kept code was often one LSB or one trade
       from the nearest. Over 79 locks the bias ended on the nearest code 49 times and the
       modulation 45 times, with up to 0.59 dB of extinction-ratio error against the 0.46 dB
       that the budget gives quantization.
     - serious
     - The switch moves one more step the way its decision asks, so the two codes straddle the
       target. AT_LIMIT is set only where the switch could not move, and LOCKED clears at a
       window start (doc/notes/nearer-code-switch.md).
     - logic bench (79 of 79 locks on the nearest codes, at most 0.37 dB, in the CI run of
       d89ed3a); model rows; lock rows at every corner
   * - L2
     - A target beyond the search's reach from the window's start (31 codes, 15 trades, then 7
       codes) ends the window off target with AT_LIMIT low.
     - minor
     - None in the first cut. Every window of the logic bench and the model sweep started within
       reach and locked. Repeat passes later took over (V1 below).
     - the acquisition rows and the logic bench's cold starts (V1)

Standby and data rates
----------------------

The plan for standby, the 20 to 200 MHz data range and acquisition from any code was read
against the built design by hand, and the signed-off design was read with its CI waveforms and
with burst and system runs at conditions that CI does not use. This table holds the findings
that bear on standby and on the burst path. The findings on acquisition (M1, M4, M8 and V1) are
in the last table.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - M2
     - CAL is level-sensitive. With CAL held high through SLEEP and CLK running, a window
       opens two CLK periods after SLEEP falls, on a dark laser with VCASN still rising. Every
       power decision then says low, bias goes to 63 and the pass commits over the good codes.
     - serious
     - A window starts only on a CAL rising edge seen while READY is high. A flop clocked by
       CAL and cleared while READY is low records that edge, and the search state clears while
       it is low.
     - logic bench cases 11 and 12 (CAL held through SLEEP, CAL raised while not ready)
   * - M3
     - The wake takes about 4.5 to 5 us, not 1.7 us: after the slew of 100 pF at 100 uA the
       replica approaches its final value with a 0.6 us time constant.
     - serious
     - The wake bench confirmed it (about 4.0 us at tt with the 100 uA replica). The replica
       now runs at 300 uA at the same density, and the IREF line stays biased in standby with
       mon_ref's two branches switched off instead (doc/notes/vcasn-wake.md).
     - rows wake_time at every corner and crossed corner
   * - M5
     - A window clears LOCKED and AT_LIMIT when it starts, so a window cut short by SLEEP
       leaves LOCKED low on good codes.
     - minor
     - Status changes only when a pass commits: LOCKED is set and AT_LIMIT takes the limits
       met in that pass. A reset clears both.
     - logic bench case 13 (SLEEP inside a window) and its check that the status moves only
       at a commit or a reset
   * - M6
     - With BEN high during the wake, the mirror gates rise to the DAC's compliance while
       VCASN is below the cascodes' threshold, and the laser current overshoots by about half
       as VCASN passes 1 V.
     - minor
     - burst_ctl takes BEN only while READY is high. READY rises 80 CLK periods (3.2 us) after
       SLEEP falls, twice the longest wake simulated (1.64 us at ss_cold), and the wake bench
       fails if a bias current has not settled when the data starts just before READY.
     - rows wake_overshoot (at most 110% of the settled high level) and wake_burst_on, every
       corner and crossed corner
   * - M7
     - A VCASN held on its 100 pF leaks toward VDDIO through the replica PMOS and would put
       the core devices under the cascodes near 2.6 V.
     - minor
     - VCASN is pulled to VSS in standby, and the VDDIO mirror gate is tied to VDDIO through
       its own level shifter so that the pull-down carries no current.
     - standby bench, which prints VCASN and the four cascode sources at the end of 3 us of
       standby
   * - V2
     - After each falling data edge the laser current takes about 4 ns to reach its low level,
       and the high level tilts up through its half period. The 100 MHz burst's extinction
       ratio after a lock is about 0.2 dB below the ratio that the 12.5 MHz calibration locked
       to, and nothing measured it.
     - minor
     - The tail is the OUT-side cascode running on into its floating source after the switch
       opens (its current falls as 1/t); the tilt is the mirror gate recovering from the tail
       drain's step. Neither VCASN's level nor a capacitor on the mirror gate removes the tail,
       and the fix that does (a small bleed on each cascode source) belongs to mod_stage, which
       is kept as drawn. No change (doc/notes/burst-tails.md).
     - row burst_er (within 1 dB, every corner and both code offsets)
   * - V3
     - At ff_hot the falling edge pauses near 65%, and with the 400 mV minimum input the
       current turns back up by 0.7 mA, so a width or delay taken at 50% is ambiguous.
     - minor
     - The squaring inverters meet the two input stages' outputs at different levels, so one
       chain led the other by 0.16 ns and both switches were on. A cross-coupled pair on the
       squaring outputs makes the chains switch together; the reversal fell to 0.011 mA
       (doc/notes/edge-reversal.md).
     - the burst bench's edge_reversal_ma at every corner, and the rows at 20 and 200 MHz at
       400 mV of input
   * - V4
     - The laser current dips about 0.3 mA below its low level for about 0.1 ns at each rising
       data edge at ss_cold.
     - minor
     - Another cause than V3: the cascode above the switch that turns on rebuilds its channel
       partly from OUT. It lies in mod_stage, kept as drawn, and stays before the 10% point of
       the edge. No change (doc/notes/edge-reversal.md).
     - burst bench records; no row

CI time
-------

The plan for CI time was read against the clean-clone runs of 901e84f and 6bc3d48, and every
bench was then timed alone (``make ci-time``, doc/runs/ci_time.txt). The timing found two faults
in the benches themselves.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - L4
     - The clean-clone run took 307 to 392 CPU minutes, past the 200 that a 2-core machine
       finishes inside CI's 120 minutes, and the plan's cuts alone would not have brought it
       within 200 once the remaining blocks are drawn.
     - serious
     - The offset bench finds its flip points from about a third of the decisions in one
       ngspice pipe, the sequencer ports come from the buf_2 Liberty, the wake record starts in
       standby with READY as a stimulus, the DC sweeps converge directly, the standby data
       sources stop, and the configurations run side by side (doc/notes/ci-time.md).
     - doc/runs/ci_time.txt and the clean-clone CPU and wall time in each closing note
   * - C1
     - The wake bench read each bias current's final value over an awake stretch in which VCASN
       was still rising, so the VCASN replica's final value was 1% low and the wake row read
       0.09 us short at tt.
     - minor
     - The final values come from an awake run of their own, whose currents are flat
       (doc/notes/wake-final-values.md).
     - wake bench at every corner and crossed corner (wake_us)
   * - C2
     - Every point of the whole-circuit DC sweeps fell back to gmin stepping, and a point that
       gmin and source stepping could not solve would have become a transient operating point
       without an error.
     - minor
     - Nodesets on the nodes where Newton wanders from zero, and optran with the transient
       operating point off, so such a point fails the run.
     - dac and model benches; the dac measure's test on a sink with no DC solution

Acquisition
-----------

The plan for acquisition from any code was read against the built design with the findings of the
review of the modes (M1, M4, M8) and of the signed-off design (V1). Building it found that the
plan's repeat passes do not converge in time once the model follows the transistors (A1).

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - V1
     - The whole circuit at tt from codes 0/0 ended its window at 30/5 with LOCKED high,
       AT_LIMIT low and the 100 MHz burst 79.7% short of 4 mW, because LOCKED only said that the
       search had completed.
     - serious
     - LOCKED rises only when the ratio and trim phases of a pass each saw both decision signs
       and each switch could move, and passes repeat while CAL stays high
       (doc/notes/acquisition-passes.md).
     - ``make acquire`` (doc/runs/acquire.txt), rows acquire_periods, acquire_monitor and
       acquire_er, logic bench cases 16 and 20, row logic_false_locks
   * - M1
     - A rule on the last decisions of each phase rejects good locks: at 85 C from 8 LSB low the
       power phase ends at 63 with every decision low, and at 25 C from 8 LSB high the ratio
       phase ends on the nearest code after three decisions of one sign.
     - serious
     - Both signs count anywhere in the ratio and trim phases, and the power phase is exempt
       because the trim takes up its residual.
     - row lock_flag (LOCKED at the 64th period on transistors, every corner, both code offsets);
       logic bench cases 1 to 9, which must lock in the first pass
   * - M4
     - A 62-period first pass loads its last codes inside the system bench's measurement
       windows.
     - minor
     - The first pass keeps the 56-period schedule, and only repeat passes differ.
     - lock rows, unchanged; the logic bench checks that the lock rows commit by the 64th period
   * - M8
     - A 16-trade first step takes the bias to 31 at 85 C, just above the laser's threshold.
     - minor
     - None needed for the plan's trades. Repeat passes now move the bias and the modulation by
       32 codes in their level phases, cut at the code limits.
     - logic bench case 19 (steps cut at the limits), the acquisition rows
   * - A1
     - With the plan's repeat passes (32 codes, 16 trades) the whole circuit at tt from 0/0
       committed 30/5, 24/26 and 34/42 in 192 periods and never locked. The model with TOUT and
       integrator saturation gave the same passes and needed four passes (237 periods) from
       the worst cold starts, with a false lock at the ss_cold parameters.
     - serious
     - Far from the lock point a decision over both data levels follows the half integrated
       second and the one that clips less. Repeat passes set the bias against the low level
       alone and the modulation against the high level alone, with TXCAL held, before short
       ratio and trim phases.
     - rows acquire_periods, acquire_monitor and acquire_er at every corner; ``make acquire``
   * - A2
     - The model's detection chain was linear and unbounded, so far from the lock point it did
       not follow the transistors: from codes 0/0 at tt its first window ended at 8/16 and the
       transistors' at 30/5.
     - serious
     - The model bench measures TOUT's clips, the integrator's gain, clips and the share of its
       charge kept from one half to the next at each corner, and the model's chain uses them. It
       now commits the transistors' codes in both passes from 0/0 and 63/63 at tt. The loss
       between halves also weighs the nearer-code choices, so the model's extinction-ratio
       deviation over temperature rose from 0.35 to 0.37 dB to about 0.6 to 0.7 dB.
     - ``make acquire`` (doc/runs/acquire.txt), rows stability_er and model_agreement


Faults in the built design
--------------------------

These faults were found in the signed-off design, by runs beyond its benches (F1) and by
reading it (F2, F3).

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - F1
     - From bias 8 LSB high and modulation 8 LSB low at ss_cold, the first power decision went
       the wrong way and no lock came by period 64.
     - serious
     - Integrator retention raised from 0.56 to 0.93 (doc/notes/mixed-start-decisions.md).
     - rows lock_mean_mixed, lock_er_mixed, lock_flag_mixed
   * - F2
     - bias_gen held an ideal 2 pF capacitor on VPB.
     - minor
     - A PDK MIM capacitor with its bottom plate on VDD. dac6 sources carry their whole area's
       mismatch.
     - tests/test_bare_elements.tcl, dac carry rows
   * - F3
     - The standby figures hold only with CLK and data stopped, and the start-up figure only with
       IREF flowing from the start. The documents said neither.
     - minor
     - Datasheet conditions and the standby_clock pending row say so.
     - datasheet
