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
     - det_track prints ``ripple_deg`` before hold (0.26 to 0.30 deg pk-pk at tt,
       over its 0.1 deg share; open, listed in the pending file with the detector).
   * - 5
     - Unmatched inverter delays move the XOR operating point past its fold over
       the corners.
     - serious
     - The reference passes through a second det_limiter on M1's gate.
     - det_track prints ``xor_phase_deg`` at every corner (89 to 96 deg at tt, 6 to 12 deg at
       ss_hot, where the XOR stops toggling; open with the detector).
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
     - The Icarus bench of the sequencer (``make rtl-test``): short frame, long
       frame, reserved mode, reset in a frame, settle 0 and 63.
   * - 8
     - The efficiency chain closes near 0.40, not 0.5, and the output falls below
       8 dBm at ss_hot for R_drain = 250 ohm.
     - serious
     - R_drain 150 ohm; typical targets restated.
     - pa_sweep at every corner on the schematic (9.85 dBm at ss_hot after the
       retune to a high-pass match at 100 ohm). The run on the extracted core is open
       until the core is drawn.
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
     - The CI wall time is recorded in the README. The run on the extracted core
       waits for the drawn core.
   * - 11
     - Settle 0 at 50 MHz is shorter than the detector's start-up.
     - minor
     - Wait (settle + 1) x 16 SCLK cycles.
     - The Icarus bench checks the wait for settle 0 and 63.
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
     - Not built. The reading is held only by the filter capacitors and the TEST
       load. The fix (a hold capacitor behind a unity-gain buffer, with a stated
       tester load and reading time checked at 85 C) waits for the detector
       redesign.
     - Open, listed in the pending file.
   * - S3
     - No row judges a test read made by the sequencer on the transistor detector;
       a HOLD of the wrong polarity would pass.
     - serious
     - polar_run moves the envelope after hold and prints no ``pm_err_deg`` unless
       the reading is within 20 deg of the M1-gate-to-RFOUT phase measured just
       before hold and then moves less than 0.5 deg.
     - polar_run (rows function_typical and function_corners); unit tests of its
       post script with a wrong reading and a reading that moves.
