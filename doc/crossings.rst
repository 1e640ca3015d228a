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
peak, detector start-up), plus our node X row.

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
