Corner crossings
================

The locked corners pair slow devices with the low supply and fast devices with the high
one, and move resistors and capacitors with the devices. The crossings break those
pairings: supply against process and temperature, and passives against transistors.
They live in ``signoff/crossings.toml`` with our own rows and no lock, and
``make crossings`` runs the shortest bench of each block there once. They are not part
of CI.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDD, VDDH (V)
     - Temperature (C)
     - Resistors, capacitors
   * - ss_cold_1v98
     - ss
     - 1.98, 3.6
     - -20
     - high
   * - ff_hot_1v62
     - ff
     - 1.62, 3.0
     - 85
     - low
   * - ss_hot_rc_low
     - ss
     - 1.62, 3.0
     - 85
     - low
   * - ff_cold_rc_high
     - ff
     - 1.98, 3.6
     - -20
     - high

The rows are those of the specification for the same benches (output power, drain
efficiency at both ends of the envelope, phase spread, amplitude tracking, M2's gate-drain
peak, detector start-up, stability of the detector's loops and hold droop), plus our
node X row.

Power path
----------

pa_sweep was run at each crossing with ``signoff sim signoff/crossings.toml pa_sweep
--corner C``. Every result is kept here, the failures too.

First cut (series resonator and L-match, extracted core not yet drawn, schematic):

.. list-table::
   :header-rows: 1

   * - Corner
     - Pout 1.8 V (dBm)
     - DE 1.8 V (%)
     - DE 0.5 V (%)
     - Phase spread (deg)
   * - ss_cold_1v98
     - 9.99
     - 30.9
     - 14.8
     - 3.9
   * - ff_hot_1v62
     - 9.36
     - 36.6
     - 17.6
     - 13.3 (fails)
   * - ss_hot_rc_low
     - 8.32
     - 36.3
     - 18.2
     - 14.9 (fails)
   * - ff_cold_rc_high
     - 10.34
     - 30.2
     - 14.9
     - 3.5

After the retune to the high-pass match (schematic, ``--schematic``, before the core's
two-replica bias was drawn):

.. list-table::
   :header-rows: 1

   * - Corner
     - Pout 1.8 V (dBm)
     - DE 1.8 V (%)
     - DE 0.5 V (%)
     - Phase spread (deg)
     - Node X peak (V)
   * - ss_cold_1v98
     - 11.78
     - 38.2
     - 26.1
     - 5.2
     - 1.89
   * - ff_hot_1v62
     - 10.66
     - 41.5
     - 26.5
     - 10.03 (fails)
     - 1.62
   * - ss_hot_rc_low
     - 9.94
     - 43.3
     - 28.8
     - 12.5 (fails)
     - 1.61
   * - ff_cold_rc_high
     - 12.13
     - 36.4
     - 25.7
     - 5.0
     - 1.89

The phase spread fails where the supply is low, the die is hot and the MIMs are at their
low end. The locked ss_hot differs from ss_hot_rc_low only in its passives and reads
7.8 deg, so the spread follows the MIM capacitance of the load.

The load was then retuned for the low MIM corner (4.1 nH feed, 2.72 pF coupling MIM), as
described in the design notes, "Phase spread at the low MIM corner". Every pa_sweep row
holds at every crossing. The schematic columns come from ``--schematic``, the phase spread
on the extracted two-replica core from the same command without it.

.. list-table::
   :header-rows: 1

   * - Corner
     - Pout 1.8 V (dBm)
     - DE 1.8 V (%)
     - DE 0.5 V (%)
     - Phase spread (deg)
     - Phase spread, extracted (deg)
   * - ss_cold_1v98
     - 12.06
     - 38.2
     - 26.8
     - 3.77
     - 3.16
   * - ff_hot_1v62
     - 10.82
     - 40.2
     - 26.4
     - 6.62
     - 5.59
   * - ss_hot_rc_low
     - 10.07
     - 41.6
     - 28.5
     - 8.20
     - 7.24
   * - ff_cold_rc_high
     - 12.43
     - 36.9
     - 26.7
     - 3.82
     - 3.50

Detector
--------

det_stability and det_hold were run at each crossing on the schematic, with
``signoff sim signoff/crossings.toml det_stability --corner C`` and the same
command for det_hold. The limiter is the one with a shared header for all four
stages (see the design notes, "Detector loops"). Its margin is refused where
the self-bias return ratio does not start as negative feedback above 0 dB, so
the detector_stability row has no figure at ff_hot_1v62 and ff_cold_rc_high.

.. list-table::
   :header-rows: 1

   * - Corner
     - Limiter loop gain (dB)
     - PM signal limiter (deg)
     - PM reference limiter (deg)
     - PM buffer (deg)
     - Buffer loop gain (dB)
     - phase_margin_deg
   * - ss_cold_1v98
     - 14.0
     - 74.3
     - 78.3
     - 84.5
     - 55.1
     - 74.3
   * - ff_hot_1v62
     - 22.9 at -180 deg
     - none (fails)
     - none
     - 69.0
     - 51.7
     - none (fails)
   * - ss_hot_rc_low
     - 16.8
     - 66.6
     - 76.7
     - 67.9
     - 50.05
     - 66.6
   * - ff_cold_rc_high
     - 3.5 at -180 deg
     - none (fails)
     - none
     - 85.6
     - 58.0
     - none (fails)

The buffer's loop gain at ss_hot_rc_low is 50.05 dB with its input at 0.41 V,
just above the 50 dB it is designed for. With the limiter's input stage on its
own header (scratch deck from the signoff netlist, schematic) the signal
limiter reads 71.9, 81.1, 68.4 and 83.3 deg at the four crossings in the order
above, and phase_margin_deg is then 71.9, 69.0, 67.9 and 83.3 deg.

.. list-table::
   :header-rows: 1

   * - Corner
     - droop_deg over 1 ms
     - hold_step_deg
   * - ss_cold_1v98
     - 0.00012
     - 0.12
   * - ff_hot_1v62
     - 0.0138
     - 0.02
   * - ss_hot_rc_low
     - 0.0144
     - 0.41
   * - ff_cold_rc_high
     - 0.000015
     - 0.05

The hold_droop row holds at every crossing.

Whole run of the crossings
--------------------------

``make crossings`` was run once on 2026-12-23 on the final design (extracted core, the
detector with the limiter's input stage on its own header). It took 131 s on 8 cores
and ended in SIGNOFF FAIL, because detector start-up fails at two crossings.
That run used ngspice's Sparse 1.3 solver. signoff/crossings.toml has since asked for
KLU, like the sign-off configurations (see the design notes, "CI past 30 minutes on a
slower machine"), and ``make crossings`` was not run again after that change.

.. list-table::
   :header-rows: 1

   * - Corner
     - Pout 1.8 V (dBm)
     - DE 1.8 V (%)
     - DE 0.5 V (%)
     - Phase spread (deg)
     - Node X peak (V)
     - Start-up (ns)
     - Least loop margin (deg)
     - Droop (deg)
   * - ss_cold_1v98
     - 12.02
     - 37.2
     - 25.0
     - 3.12
     - 1.81
     - 164.8
     - 73.7
     - 0.0001
   * - ff_hot_1v62
     - 10.70
     - 38.9
     - 24.4
     - 5.43
     - 1.57
     - none (fails)
     - 69.0
     - 0.014
   * - ss_hot_rc_low
     - 9.81
     - 40.3
     - 26.8
     - 7.16
     - 1.54
     - none (fails)
     - 67.9
     - 0.014
   * - ff_cold_rc_high
     - 12.40
     - 35.7
     - 24.8
     - 3.45
     - 1.81
     - 182.1
     - 83.6
     - 0.00002

Every row of the power path holds at every crossing. Both crossings at 1.62 V and 85 C
fail start-up the way the locked ss corners do: the test reading is still moving 40 ns
before the end of det_start, and at ss_hot_rc_low it also lies 20.1 deg from the
XOR-input phase. This is the open slow-supply problem of the detector, listed with the
detector's rows in the pending file.

Third detector design
---------------------

``make crossings`` was run once more on the third detector design (the netlists of
80c53d1, extracted core, the same four crossings), with the detector's block rows of
det_blocks and det_step added. The sign-off of the crossings ends in SIGNOFF FAIL, since
its rows have no pending list; every miss is listed below.

.. list-table::
   :header-rows: 1

   * - Row
     - ss_cold_1v98
     - ff_hot_1v62
     - ss_hot_rc_low
     - ff_cold_rc_high
   * - pout_1v8 (dBm)
     - 11.95
     - 10.62
     - 9.71
     - 12.34
   * - de_1v8 (%)
     - 36.4
     - 37.9
     - 39.2
     - 35.0
   * - de_0v5 (%)
     - 24.5
     - 23.9
     - 26.1
     - 24.3
   * - phase_spread (deg)
     - 2.94
     - 5.17
     - 6.85
     - 3.27
   * - amplitude_tracking (dB)
     - 0.24
     - 0.23
     - 0.28
     - 0.24
   * - node_x_peak (V)
     - 1.81
     - 1.57
     - 1.54
     - 1.81
   * - detector_startup (ns)
     - 126.4
     - 95.3
     - none (fails)
     - 129.8
   * - detector_stability (deg)
     - 80.6
     - 65.4
     - 60.6
     - 81.9
   * - hold_droop (deg)
     - 0.0012
     - 0.031
     - 0.032
     - 0.0028
   * - channel_match (deg)
     - 1.48 (fails)
     - 0.86 (fails)
     - 2.51 (fails)
     - 1.92 (fails)
   * - limiter_duty (%)
     - 53.6 (fails)
     - 53.3 (fails)
     - 48.0
     - 53.5 (fails)
   * - comparator_slope
     - 0.85
     - 0.76 (fails)
     - 1.24 (fails)
     - 0.89
   * - comparator_offset (deg)
     - 0.82 (fails)
     - 0.25
     - 44.6 (fails)
     - 1.15 (fails)
   * - edge_pairing (deg)
     - 0.064
     - 0.047
     - 0.23
     - 0.094
   * - buffer_step (deg)
     - 0.027
     - 0.000
     - 0.001
     - 0.043
   * - buffer_slew (V/us)
     - 39.1
     - 49.1
     - 50.7
     - 37.1
   * - buffer_supply (mA)
     - 0.30
     - 0.30
     - 0.27
     - 0.33

The power path, detector_stability, hold_droop and the buffer rows hold at every
crossing. detector_stability keeps only 0.6 deg of margin at ss_hot_rc_low (60.6 deg),
where the limiter's self-bias loops have the least. detector_startup gives no figure at
ss_hot_rc_low: the reading ends 72.6 deg from the phase at the comparator's inputs, the
comparator's failure seen at ss_cold in CI. The detector's block rows miss as at the
locked corners, and the comparator's offset moves 44.6 deg at ss_hot_rc_low.

Fourth detector design
----------------------

``make crossings`` was run on the fourth detector design (the netlists of 97bc806,
extracted core, the same four crossings), with the new det_blocks rows added to
``signoff/crossings.toml``. It ran beside the CI run of 97bc806 at the lowest priority,
and its pa_sweep and det_start runs timed out there at 30 minutes, so those two benches
were run again alone afterwards with ``signoff sim signoff/crossings.toml pa_sweep
det_start``. The table joins both runs. The sign-off of the crossings ends in SIGNOFF
FAIL, since its rows have no pending list; every miss is marked.

.. list-table::
   :header-rows: 1

   * - Row
     - ss_cold_1v98
     - ff_hot_1v62
     - ss_hot_rc_low
     - ff_cold_rc_high
   * - pout_1v8 (dBm)
     - 11.99
     - 10.65
     - 9.74
     - 12.37
   * - de_1v8 (%)
     - 36.7
     - 38.2
     - 39.5
     - 35.3
   * - de_0v5 (%)
     - 24.7
     - 24.1
     - 26.4
     - 24.6
   * - phase_spread (deg)
     - 3.05
     - 5.34
     - 7.02
     - 3.38
   * - amplitude_tracking (dB)
     - 0.23
     - 0.23
     - 0.28
     - 0.23
   * - m2_gate_drain (V)
     - 0.59
     - 0.71
     - 0.48
     - 0.81
   * - node_x_peak (V)
     - 1.81
     - 1.57
     - 1.54
     - 1.81
   * - detector_startup (ns)
     - 131.6
     - 98.9
     - 210.1 (fails)
     - 134.5
   * - detector_stability (deg)
     - 80.6
     - 65.4
     - 60.6
     - 81.9
   * - hold_droop (deg)
     - 0.0012
     - 0.031
     - 0.032
     - 0.0028
   * - channel_match (deg)
     - 0.73 (fails)
     - 1.91 (fails)
     - 3.33 (fails)
     - 0.16
   * - limiter_duty (%)
     - 47.25
     - 49.5
     - 52.5
     - 48.25
   * - comparator_slope
     - 0.82 (fails)
     - 0.83 (fails)
     - 0.87
     - 0.87
   * - comparator_offset (deg)
     - 1.00 (fails)
     - 1.06 (fails)
     - 1.06 (fails)
     - 1.38 (fails)
   * - edge_pairing (deg)
     - 0.039
     - 0.024
     - 0.017
     - 0.020
   * - replica_phase (deg)
     - 0.40 (fails)
     - 1.08 (fails)
     - 2.42 (fails)
     - 0.12
   * - replica_feedthrough (%)
     - 3.13 (fails)
     - 2.45 (fails)
     - 2.86 (fails)
     - 2.23 (fails)
   * - limiter_channel_diff (deg)
     - 0.30
     - 1.40 (fails)
     - 1.58 (fails)
     - 0.29
   * - limiter_slope (deg/dB)
     - 0.35
     - 0.13
     - 0.28
     - 0.19
   * - limiter_floor
     - 0.98
     - 0.94
     - 0.91
     - 0.99
   * - operating_phase (deg)
     - 133.5 (fails)
     - 144.9 (fails)
     - 202.9
     - 97.4 (fails)
   * - buffer_step (deg)
     - 0.027
     - 0.000
     - 0.001
     - 0.043
   * - buffer_slew (V/us)
     - 39.1
     - 49.1
     - 50.7
     - 37.1
   * - buffer_supply (mA)
     - 0.30
     - 0.30
     - 0.27
     - 0.33

The power path holds at every crossing, and so do the stability, hold, buffer, pairing,
duty, slope and floor rows. Start-up misses at ss_hot_rc_low (210 ns), as at ss_hot. The
channel, replica, comparator and operating-phase rows miss as at the locked corners, and
the limiter's change difference misses at the two hot crossings (1.40 and 1.58 deg), where
the 0.7 kohm pad puts the limiter low on its curve. ss_hot_rc_low has the least limiter
floor (0.91) and the least loop margin (60.6 deg), both inside their rows.

Detector tracking at the supply and temperature crossings
---------------------------------------------------------

The tracking row binds at every crossing of the driver supply with the temperature range
and the device corners. Two crossings at 1.62 V that no locked corner holds are rows of
``signoff/polar_pa.toml`` and run in CI: detector_tracking_ff_hot (fast devices, 85 C) and
detector_tracking_ff_cold_1v62 (fast devices, -20 C), each with ten mismatch samples, the
resistors and capacitors of the fast corner's locked corner and VDDH 3.0 V. On the landed
netlists (det_pad in front of the RFOUT ladder), scratch runs of ``signoff sim
signoff/polar_pa.toml det_track --corner C --at temp=T --at vdd=V --at vddh=H --samples
10`` on the extracted core, C being the locked corner of the same devices, read as below;
ss_cold, ss_hot and ff_cold mark the locked corners, which CI runs:

========  ==============  ==============  ==============  ==============
Devices   1.62 V, -20 C   1.62 V, 85 C    1.98 V, -20 C   1.98 V, 85 C
========  ==============  ==============  ==============  ==============
tt        1.44-2.85 deg   0.02-1.25 deg   0.03-1.24 deg   0.96-2.50 deg
ss        ss_cold         ss_hot          0.41-2.32 deg   0.05-1.76 deg
ff        1.63-4.75 deg   0.64-3.32 deg   ff_cold         1.87-2.84 deg
========  ==============  ==============  ==============  ==============

Each figure spans the ten samples; at 1.98 V VDDH is 3.6 V. The fast crossing at 85 C is
a run of 29b7124, the others runs of 1801d2c and cc2d1cc; the three carry the same
netlists. Only the two fast crossings at 1.62 V miss (six and one of ten samples past 3
deg); both rows stand in ``signoff/pending``. The six that meet are not rows of their
own, to keep CI time. The least margin is with fast devices at 1.98 V and 85 C (0.16
deg).
