Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and
who were given only the requirements and the plan. Each finding below is a case that
was worked through by hand and shown to fail. A second review of the plan added
three cases (S1 to S3). The last column names the test or run that covers each
case in this project, or says plainly what is still open.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 27 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - VG2 from a divider on the 1.62 V driver supply leaves M2 saturated at the
       switch current peak at ss_cold.
     - serious
     - VG2 from the 3.3 V VDDH rail through a res_high_po divider and two stacked
       diode-connected replicas (2.69 V at tt).
     - pa_sweep prints ``m2_vgs_peak_v`` and ``m2_vds_peak_v`` at every corner;
       phase_spread is a row at ss_cold.
   * - 2
     - At VG2 = 1.6 V, M2 needs so much width that its drain capacitance exceeds
       the whole class-E shunt capacitance.
     - serious
     - VG2 raised; M2 400 um; R_drain 150 ohm; M2's capacitance taken from the
       model first.
     - The drain capacitance against voltage was run (AC, M1 off) and is recorded
       in the design notes. It showed a larger effect than this finding (see S1).
   * - 3
     - Hold followed by route shares the held charge with the 2 pF TEST load.
     - serious
     - Route closes together with det_en at the start of a test read, and hold
       follows the settle count.
     - The sequencer does so (its Icarus bench checks it); det_track holds and reads
       through the route switch; polar_run makes one test read through the
       sequencer and checks the held reading.
   * - 4
     - XOR ripple with one 5 to 10 ns pole, frozen by hold, exceeds its share.
     - serious
     - Two RC sections in det_filter.
     - det_track prints ``ripple_deg`` at the filter's first section before hold
       (0.31 to 0.54 deg pk-pk over the corners in the CI run of 2026-12-23). The
       hold capacitor sits behind the second section, and the tracking row, which
       carries the ripple, is open in the pending file.
   * - 5
     - Unmatched inverter delays move the XOR operating point past its fold over
       the corners.
     - serious
     - The reference passes through a second det_limiter, fed by the replica.
     - det_track prints ``xor_phase_deg`` at every corner: 74 to 77 deg at tt, 92 to
       96 at ss_hot, 98 to 101 at ss_cold and 51 to 53 at ff_cold (CI run of
       2026-12-23, extracted core), inside 45 to 135 deg.
   * - 6
     - With EN never asserted, RFOUT leakage follows RFIN, and a phase figure could
       pass with the PA off.
     - serious
     - A figure is not printed when the output is more than 3 dB from the expected
       amplitude in its window.
     - Unit tests of every post script with a PA 4 dB low; none prints the figure.
   * - 7
     - A frame cut short leaves the bit counter misaligned; SDI idle during the
       settle count shifts in an off command.
     - serious
     - CSB high clears the bit counter asynchronously; bits after the eighth are
       ignored until CSB rises.
     - seq_bench around the model, with directed and random short and long
       frames, reserved mode, resets in frames and settle counts, CSB glitches,
       settle 0 and 63 and SDI idle at 0 and 1 (row sequencer_bench). The directed
       bench of ``make rtl-test`` keeps its short frame, long frame, reserved
       mode, reset and settle cases.
   * - 8
     - The efficiency chain closes near 0.40, not 0.5, and the output falls below
       8 dBm at ss_hot for R_drain = 250 ohm.
     - serious
     - R_drain 150 ohm; typical targets restated.
     - pa_sweep at every corner on the extracted core: 9.77 dBm at ss_hot and
       36.5 % at ff_cold (CI run of 2026-12-23, high-pass match, R_drain about
       88 ohm).
   * - 9
     - A drive feedthrough of 10 % of the 0.5 V output gives 4 to 6 deg of spread.
     - serious
     - Budget of -35 dB for the part of the output that does not scale with VENV.
     - pa_sweep prints ``feedthrough_db`` from a window at VENV = 0. It reads
       -22.9 dB at tt, short of the budget. The spread and amplitude rows still
       hold at every corner on the schematic, so it stays a diagnostic.
   * - 10
     - det_track at three levels and 40 samples would take most of CI's time.
     - serious
     - Readings at 0.5 and 1.8 V only, detector running from the operating point;
       start-up in det_start.
     - One extracted det_track run took 80 s against 25 s on the schematic, and the
       whole CI run with 40 extracted det_track samples took 1347 s, so the sample
       plan stays. The CI wall time is recorded in the README.
   * - 11
     - Settle 0 at 50 MHz is shorter than the detector's start-up.
     - minor
     - Wait (settle + 1) x 16 SCLK cycles.
     - seq_bench checks hold on every SCLK cycle of settle 0 and 63, and the
       held reading against the model's. The planted fault fault_settle_short
       ends the count one edge early, and seq_bench then prints 492 failures.
   * - 12
     - VG2 ripple from M2's gate-drain and channel charge with 20 pF decoupling.
     - minor
     - 50 pF of MIM and thick-oxide MOS decoupling.
     - pa_sweep prints ``vg2_ripple_mv`` at 1.8 V (23 mV at tt with
       50 pF).
   * - 13
     - Node X's charge is a fixed loss, so efficiency at 0.5 V is lower than
       estimated.
     - minor
     - Target at 0.5 V restated.
     - de_0v5 is a row at every corner.
   * - S1
     - Node X's capacitance joins the drain at low envelope, and the phase budget
       omits it (about 21 deg estimated).
     - serious
     - It held: the first network moved 21 deg at tt. The shunt capacitance was
       doubled to put the drain on the flat, capacitive side and VG2 raised. The
       retune for margin keeps the drain capacitive with the coupling capacitor of a
       high-pass match and takes VG2 from two stacked replicas (design notes).
     - pa_sweep phase_spread at every corner (5.0 deg at tt, 7.8 deg at ss_hot on
       the schematic after the load retune); the conventional bench records 9.5 deg
       at tt for comparison.
   * - S2
     - The held reading drains through a tester's input resistance before it can be
       measured.
     - serious
     - A 5 pF hold capacitor behind a T-switch and a unity-gain buffer on VDDH
       (det_buffer); every detector bench loads TEST with 10 Mohm and 20 pF.
     - det_hold at every corner and at the fast, hot crossing (our row hold_droop,
       at most 0.3 deg over 1 ms).
   * - S3
     - No row judges a test read made by the sequencer on the transistor detector;
       a HOLD of the wrong polarity would pass.
     - serious
     - polar_run moves the envelope after hold and prints no ``pm_err_deg`` unless
       the reading is within 20 deg of the M1-gate-to-RFOUT phase measured just
       before hold and then moves less than 0.5 deg.
     - polar_run (rows function_typical and function_corners); unit tests of its
       post script with a wrong reading and a reading that moves.

Review of the first landing
---------------------------

The first landing was read as a designer would, and the revised plan was given to one
reviewer with no part in it. Findings L1 to L6 come from the reading, D1 to D8 from
the reviewer.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 27 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - L1
     - The detector read a change of 35 to 40 deg where the output moved 4.5 deg,
       stopped at both slow corners, and its input stage sat near threshold at
       ss_cold.
     - serious
     - Second detector: envelope-scaled replica reference through an identical
       limiter, low-threshold input stage, AOI22 XOR, T-switch hold and a buffer on
       VDDH.
     - det_track (10 samples at each corner), det_start and polar_run at every
       corner. The slow corners are still open (pending file).
   * - L2
     - Pout 8.02 dBm and DE 32.2 % at ss_hot on the schematic left nothing for the
       drawn core's wiring.
     - serious
     - The series resonator and L-match were replaced by a high-pass match (4.1 nH
       feed as its shunt arm, 2.72 pF coupling MIM stack, 2f0 and 3f0 traps), and
       VG2 comes from two stacked replicas.
     - pa_sweep at every corner on the extracted core (pout_1v8, de_1v8), and
       core_de_1v8 in the core's own sign-off.
   * - L3
     - At 1.8 V the drain sat at 70 % of its peak when M1 turned on (hard
       switching).
     - serious
     - pa_sweep prints ``turnon_share_pct``. The retune keeps the drain on the
       capacitive side for the phase spread, so the stage is still hard-switched
       (drain charge is 30 % of the DC power at tt; loss split in the design notes).
     - pa_sweep diagnostic at every corner; open as a design limitation, not a row.
   * - L6
     - RFOUT carried 15 % second harmonic at tt through the series resonator at a
       loaded Q of 0.8.
     - minor
     - pa_sweep prints ``h2_dbc`` and ``h3_dbc`` at 1.8 V; series traps at 2f0 and
       3f0 sit at RFOUT.
     - pa_sweep diagnostic at every corner.
   * - L4
     - TEST was loaded by 2 pF and no resistance, so a tester would drain the held
       reading unseen.
     - serious
     - Tester load (10 Mohm, 20 pF) in every detector bench; hold capacitor behind
       det_buffer.
     - det_track, det_start, polar_run and det_hold.
   * - L5
     - The limiter's 4.3 kohm self-bias closes a loop whose margin was not shown.
     - serious
     - det_stability breaks every detector loop (Tian's method). It showed a second
       loop through the header shared by the limiter's stages, positive at
       ff_cold; the input stage now has a header of its own.
     - det_stability at every corner (row detector_stability), and at the
       crossings.
   * - D1
     - A plain pull-down on the replica runs as a current source at 1.8 V and in
       triode at 0.5 V, about 3.3 deg on the reading.
     - serious
     - Half bridge from VENV, each switch behind about 700 ohm of res_high_po, so
       both edges are one RC.
     - det_blocks prints the replica's duty cycle (51 % at tt, schematic);
       det_track at every corner.
   * - D2
     - The limiter term counts at the low end of the envelope, where k/A is
       steepest.
     - serious
     - 90 fF tap and a 4.3 kohm shunt-feedback input stage; k at most 2 deg V.
     - det_blocks prints k (0.71 deg V, 1.32 between 0.24 and 0.27 V, tt,
       schematic); det_track at every corner.
   * - D3
     - A tri-stated XOR on the held node leaks about 1 nA at ss and 85 C.
     - serious
     - Hold by a T-switch after the filter, its middle node driven from the buffer.
     - det_hold, with the XOR and the switch, at every corner and at ff_hot_1v62.
   * - D4
     - The XOR node's charge and the ripple land on the held node at the hold
       instant.
     - serious
     - The T-switch keeps both off the held node.
     - det_track reads through hold and route; polar_run checks that the held
       reading moves less than 0.5 deg.
   * - D5
     - No input pair on a 1.62 V supply follows 0.41 to 1.22 V at ss_cold.
     - serious
     - det_buffer on VDDH with a thick-oxide PMOS pair and two stages.
     - det_stability prints the buffer's loop gain at three inputs (at least 50 dB);
       det_track at ss_cold.
   * - D6
     - Taking the sign from RFOUT against M1's gate scores a perfect detector
       9 deg off.
     - minor
     - det_track, det_start and polar_run take the phase between the XOR inputs as
       built, measured in the bench.
     - Unit tests of the post scripts with both polarities.
   * - D7
     - The divider passed 0.7 of VDDH, so VG2 reached about 2.85 V at ff_cold.
     - minor
     - Two stacked replicas cut VDDH's share of VG2 to about 0.45; pa_sweep prints
       node X's peak, and our own row node_x_peak holds it under 1.98 V.
     - pa_sweep at ff_cold (node_x_peak).
   * - D8
     - A gap in one layer of a via-stitched strap leaves the net whole, so LVS
       still matches.
     - minor
     - The planted strap fault moves the top of M1's source strap on every metal
       layer.
     - [[fault]] fault_m1_source_strap in the core's sign-off (fails lvs).

Review of the corners, the drawn core, the model and the sequencer
------------------------------------------------------------------

The landing with the drawn core, the model and the sequencer was read as a designer
would, from the records of a whole CI run on a clean clone, and a revised plan was given
to one reviewer with no part in it. Findings T1 to T10 come from the reading, R1 to R5
and m1 to m6 from the reviewer. The detector's third design answers them. Where a row
is still missed, the last column says so and the miss stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 27 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - T1
     - The two limiter channels saw different waveforms from different sources
       (square edges from about 700 ohm against a sine from 25 ohm), so their
       amplitude effects did not cancel: tracking read 2.55 to 5.90 deg at tt.
     - serious
     - det_ladder, the same three-pole RC ladder in front of each limiter; the
       replica drives it directly from its switches.
     - det_blocks row channel_match (``channel_diff_deg``) at every corner;
       det_track, 10 samples at every corner.
   * - T2
     - No single channel was flat enough to stand against a fixed reference
       (+6.6 to +9.6 deg at the ss corners).
     - serious
     - The reference stays envelope-scaled; only the difference of the channels is
       budgeted.
     - det_blocks prints each channel's change (``signal_change_deg``,
       ``reference_change_deg``) and their difference.
   * - T3
     - The AOI22 XOR lost its 65 to 90 ps pulses at 1.62 V and read with a slope
       of 1.46 at tt.
     - serious
     - A paired-edge comparator near 180 deg: each half is a state node set by one
       input's edge and reset by the other's, on rising and on falling edges, so
       its output pulses are about half a carrier period long.
     - det_blocks rows comparator_slope (steps of 6 deg about 150, 180 and 210 deg)
       and comparator_offset (the macro's comparator between the two envelope
       states).
   * - T4
     - The signal limiter's duty cycle fell to 40 to 43 % at 0.5 V at the ss corners.
     - serious
     - Limiter stages AC-coupled and each biased at its own trip point, so no trip
       point offset reaches the output.
     - det_blocks row limiter_duty, both channels at both states.
   * - T5
     - det_start printed no figure at the ss corners, so the planted limiter fault
       could catch nothing.
     - serious
     - det_start runs 350 ns, so a start of up to about 290 ns prints its time and
       fails the row; the buffer slews.
     - det_start at every corner; fault_limiter_feedback.
   * - T6
     - det_track's operating point converged only through the transient fallback,
       which left the XOR's starting rail to chance.
     - serious
     - det_track finds its operating point with the detector off, raises det_en and
       ROUTE by an edge, and holds the first reading 320 ns later.
     - det_track's post script reads the run log and prints no tracking figure
       after a transient fallback; unit test with such a log.
   * - T7
     - The conventional comparison printed no spread at ss_hot and ff_cold.
     - minor
     - Its windows are gated against its own 1.8 V output, which must itself lie
       within 10 dB of 0.71 V.
     - conventional at every corner; unit tests of the gate, a dead PA included.
   * - T8
     - The README gave the share of the triode bias at tt only.
     - minor
     - The datasheet gives output, amplitude tracking and phase spread of both biases
       at every corner.
     - conventional and pa_sweep at every corner.
   * - T9
     - A whole CI run took 3523 s on another machine.
     - minor
     - det_track and det_start shortened to what their readings need; det_blocks
       and det_step are short.
     - The README records the wall time of the final CI run.
   * - T10
     - The Tian probes sit inside det_limiter and det_buffer, which would fail LVS
       once drawn.
     - minor
     - None yet: no detector block is drawn. The probes move out of the netlists
       when the front end is drawn.
     - LVS of the drawn detector blocks, not built yet.
   * - R1
     - RFOUT's H2 and H3 at 0.5 V move the mean of its zero crossings by up to
       4.6 deg (ss_hot) against the fundamental.
     - serious
     - The ladder attenuates H2 and H3 before the limiter; pa_sweep prints H2 and
       H3 at 0.5 V.
     - det_blocks drives the signal ladder with the corner's own RFOUT in the
       macro; pa_sweep ``h2_0v5_dbc`` and ``h3_0v5_dbc``.
   * - R2
     - Without the replica the limiter movement would stand as error at three
       corners.
     - serious
     - The replica stays; both channels have the same ladder and limiter.
     - det_blocks channel_match at every corner; det_track with 10 mismatch samples
       at every corner. det_blocks itself runs without mismatch.
   * - R3
     - The buffer slewed at 9 to 11 V/us into 20 pF and overshot by 14 to 24 deg.
     - serious
     - Class-AB folded-cascode buffer whose output gates are held apart by a
       floating pair, compensated at the cascode sources.
     - det_step rows buffer_step, buffer_slew and buffer_supply; det_start;
       polar_run's hold drift.
   * - R4
     - A divider's random start would give a mirror reading on a share of releases.
     - serious (if chosen)
     - The comparator has no divider: every edge forces its state node.
     - det_blocks row edge_pairing: four comparators released a quarter period
       apart. det_track and det_start release at one instant each.
   * - R5
     - The law V x 180 / VDD fits only a rail-to-rail XOR.
     - serious
     - The law is V x 360 / VDD, the mean of the comparator's two halves; rfmeas,
       the model and the datasheet use it.
     - Unit tests of rfmeas (law and the lag read from 0 to 360 deg) and of every
       detector post script with records of known reading.
   * - m1
     - The XOR's gain error acts on up to 5 deg of change at its inputs.
     - minor
     - Budgeted at 1 +- 0.15 on 5 deg.
     - det_blocks comparator_slope.
   * - m2
     - An averaged slope hides the local slope at the operating phase.
     - minor
     - Local slopes from steps of 6 deg about three phases that span the corners'
       operating phases.
     - det_blocks ``xor_slope_150``, ``xor_slope_180``, ``xor_slope_210``.
   * - m3
     - Mismatch moves with the envelope.
     - minor
     - Measured over ten seeds.
     - det_track, 10 samples at every corner.
   * - m4
     - A node of MIMs alone leaves the operating point singular.
     - minor
     - Every ladder node has a res_high_po path.
     - det_track's fallback check.
   * - m5
     - The budget's amplitude range belonged to the old load.
     - minor
     - Restated from pa_sweep.
     - pa_sweep at every corner.
   * - m6
     - The replica loads the predriver output at all times.
     - minor
     - The PA rows are run with the ladders and replica in place.
     - pa_sweep and core_sweep at every corner on the extracted core.

Review of the detector's third design
-------------------------------------

The landing of the third detector design was read from a whole CI run on a clean clone and
from scratch runs of its channels (U1 to U6). The fourth design's plan was then given with
the specification to one reviewer with no part in it, whose hand calculations are S1 to S5
and n1 to n5. Where a row is still missed, the last column says so and the miss stands in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 27 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - U1
     - The inverter limiter's phase against its input amplitude has a hump (tt: +15.5 deg
       from 18 mV to 0.2 V, then -3.7 deg to 0.41 V), so two channels 2 dB apart, both
       stepped 3.6x, differ by 3.3 to 4.1 deg.
     - serious
     - A limiter of identical current-mode stages whose phase is close to a straight line
       in log-amplitude.
     - det_blocks rows limiter_channel_diff (``limiter_2db_diff_deg``), limiter_slope and
       channel_match at every corner.
   * - U2
     - At the ss corners the limiter never limits (output fundamental 0.10 to 0.79 V
       against 1.03 V for a square), so the comparator compares sines of changing
       amplitude and its offset moves 8 deg at ss_cold.
     - serious
     - The limiter limits fully from 20 mV at every corner.
     - det_blocks rows limiter_floor (``limiter_20mv_fraction``) and comparator_offset.
   * - U3
     - The replica's phase moves +1.63 deg at ss_cold between the states, because the two
       halves of its pull-up switch at thresholds that move with VENV.
     - serious
     - Edges timed by 1.8 V gates only, a linear path from VENV.
     - det_blocks row replica_phase (``replica_change_deg``).
   * - U4
     - Ruled out as causes of U1, each within 0.6 deg at ff_cold: the comparator's
       loading, the supply, the reference's DC level, harmonics of -20 to -29 dBc.
     - note
     - none
     - The scratch runs of that reading.
   * - U5
     - CI took 2777 to 3817 s against the 30 minutes aimed at.
     - minor
     - det_track at a 10 ps step; the limiter fault aims at det_blocks.
     - The README records the wall time of the final CI run.
   * - U6
     - Six ideal-tail current-mode stages limit only from about 80 mV at ss_hot, and their
       input stage moves the ladder's last node up to 1.6 deg.
     - note
     - More gain than six such stages; the limiter rows are taken from the ladder's input,
       so the input stage's loading counts.
     - det_blocks limiter rows.
   * - S1
     - A plain NMOS shunt at the foot of a divider from VENV puts 4 to 9 % of the 0.5 V
       fundamental on the output as gate charge, in quadrature.
     - serious
     - The gate charge is kept off the output by construction.
     - det_blocks row replica_feedthrough (``replica_feedthrough_pct``).
   * - S2
     - A replica within 1 mA has a source of 0.44 to 0.85 kohm against RFOUT's 25 ohm, so
       the ladders' gains and lags differ and the channels sit 2.7 to 4.5 dB apart.
     - serious
     - det_pad in front of the RFOUT ladder, equal to the replica's source resistance.
     - det_blocks rows channel_match and limiter_channel_diff.
   * - S3
     - RFOUT steps 3.46x to 3.77x against the replica's 3.6x, which a steep limiter turns
       into 0.25 to 0.68 deg.
     - serious
     - A slope of at most 0.5 deg/dB, measured at the corner's own RFOUT ratio.
     - det_blocks row limiter_slope (``limiter_slope_deg_db``).
   * - S4
     - A current-mode input pair changes its capacitance by about 2 fF between linear and
       switched, 0.5 to 0.8 deg on the ladder's last node.
     - serious
     - The input pair sees the ladder through a series MIM with equal shunt MIMs on both
       gates; the limiter rows are taken from the pad's input.
     - det_blocks row limiter_channel_diff.
   * - S5
     - det_track's 40 runs alone take at least 1,250 s of wall time.
     - serious
     - 10 ps step limit; one run of the new design timed before the stage count was fixed.
     - README wall time; design notes, "Test-mode detector, fourth design".
   * - n1
     - The channel line of the budget was 0.7 deg against a 0.6 deg row.
     - minor
     - Replica 0.2 plus limiters 0.4.
     - det_blocks rows replica_phase, limiter_channel_diff and channel_match.
   * - n2
     - The replica switch's drain junction swings with VENV, about 1.8 deg through
       0.85 kohm.
     - minor
     - Devices on the replica's output stay small against the node.
     - det_blocks row replica_phase.
   * - n3
     - The duty row is judged without mismatch, and an offset of one sigma moves the duty
       cycle about 4 %.
     - minor
     - det_track prints each limiter's duty cycle at both states for every seed.
     - det_track ``duty_sig_0v5_pct`` and its three siblings, 10 samples at every corner.
   * - n4
     - The replica's mean steps with the envelope while RFOUT's stays at 0 V.
     - minor
     - The limiter's input is AC-coupled with about 0.2 ns. A 0.7 V step at the ladder
       input is recovered within 3.4 ns at tt but 6.6 ns at ss_hot (limiter bench, not
       a row).
     - det_track at every corner (the 1.8 V reading is held 60 ns after the step).
   * - n5
     - From mid-scale a 20 ns filter needs about 90 ns to come within 0.5 deg from 30 deg
       away.
     - minor
     - Operating phase aimed at 180 +- 15 deg; start-up budget restated.
     - det_blocks row operating_phase; det_start row detector_startup.

Review of the detector's fourth design
--------------------------------------

The landing of the fourth detector design was read from its documents and from runs of the
macro off the locked corners.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 27 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - F1
     - Datasheet gave no VDD current with DET_EN low, though the comparator rests at
       mid-scale through the summing resistors; start-up at ss_cold read "no value"
       though it fails.
     - minor
     - A datasheet sentence; failing points written as failing.
     - Tests of the table of characteristics' generator.
   * - F2
     - Tracking read 3.32 deg at fast devices, 1.62 V, 85 C; the replica follows VENV
       above VDD.
     - serious
     - Open after three channel-match and ten replica attempts.
     - det_track at eight crossings; rows where it misses.
