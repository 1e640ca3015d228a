mirel-polar datasheet
=====================

mirel-polar is a cascode class-E power amplifier macro on SKY130 for a body-worn
2.44 GHz polar transmitter. The phase-modulated clock (RFIN) drives switch M1 through
a tapered inverter buffer, and the envelope (VENV, 0.5 to 1.8 V) is the drain supply.
Cascode M2 is a thick-oxide device whose gate (VG2) is held high enough that M2 stays
in triode as a near-constant resistance at every envelope, which keeps the output
phase flat (Vdd/PM correction, after Tsou, Wuen and Wen, "A Design of CMOS Class-E
Power Amplifier with Phase Correction for EER/Polar Systems", IEICE Trans. Electron.,
2010, section 2.2). A phase detector, off in normal operation, reads the output phase
as a DC voltage on the TEST pin, and a small sequencer runs the test modes from a
three-wire serial port.

In use, the envelope modulator drives VENV and the phase path drives RFIN, and the
macro delivers the product of the two into a 50 ohm load at RFOUT. The output
amplitude follows VENV within the amplitude tracking row below, and the output phase
moves with VENV by no more than the phase spread row. The core (final driver, M1, M2 and VG2 bias) is drawn
and every figure marked "extracted core" simulates its extracted netlist with the
other blocks from their schematics.

Block diagram
-------------

::

    VDD 1.8 V (drivers, detector)     VDDH 3.3 V (VG2, buffer)      VENV 0.5..1.8 V
                                                                      |
    RFIN --> pa_predriver --> pa_core -----------------> DRAIN --> pa_load --> RFOUT (50 ohm)
             (NAND2, taper)   (final driver, M1, M2,               (feed L, shunt MIM,   |
                EN  |         VG2 divider + two replicas)           series C, traps)     |
                    |                                                                    |
             det_replica (half bridge from VENV)                                        |
             det_ladder --> det_limiter (reference)    det_limiter (signal) <-- det_ladder <+
                                    +--> det_xor (paired edges) <--+
                                               |
             det_filter (two RC sections, T-switch on HOLD, 5 pF) --> det_buffer (VDDH) --> TEST
    SCLK SDI CSB RST_N --> pa_test_seq --> EN DET_EN HOLD ROUTE (through kit buffers)

Ports
-----

The analog macro (``polar_pa``):

.. list-table::
   :header-rows: 1
   :widths: 16 12 20 52

   * - Port
     - Direction
     - Level
     - Use
   * - RFIN
     - in
     - 0 to VDD
     - Phase-modulated clock at 2.44 GHz, from a 50 ohm source
   * - VENV
     - supply
     - 0.5 to 1.8 V
     - Envelope, the drain supply of M2 through the feed inductor
   * - VDD
     - supply
     - 1.8 V +-10 %
     - Predriver, final driver and detector
   * - VDDH
     - supply
     - 3.3 V +-10 %
     - VG2 bias (tens of uA), and det_buffer in test mode (at most 0.5 mA)
   * - VSS
     - ground
     - 0 V
     - Ground
   * - RFOUT
     - out
     - 50 ohm
     - RF output
   * - TEST
     - analog out
     - 0 to VDD
     - Detector reading while ROUTE is asserted, high impedance otherwise
   * - EN, DET_EN, HOLD, ROUTE
     - in
     - CMOS, 0 to VDD
     - Enables of the predriver and detector, hold and routing, from pa_test_seq
       through sky130_fd_sc_hd__buf_2
   * - VG2
     - analog
     - about 2.7 V at tt
     - Cascode bias monitor, left open in use

The sequencer (``pa_test_seq``, one clock domain):

.. list-table::
   :header-rows: 1
   :widths: 16 12 20 52

   * - Port
     - Direction
     - Level
     - Use
   * - SCLK
     - in
     - CMOS
     - Serial clock, up to 50 MHz
   * - SDI
     - in
     - CMOS
     - Serial data, sampled on SCLK rising
   * - CSB
     - in
     - CMOS
     - Frame select, active low
   * - RST_N
     - in
     - CMOS
     - Asynchronous reset, active low, clears every output
   * - pa_en, det_en, hold, route
     - out
     - CMOS
     - Drive EN, DET_EN, HOLD and ROUTE of the macro

The VG2 bias is on whenever VDDH is present, so EN only gates the predriver and holds
M1 off. With DET_EN low the detector does not switch, but its comparator rests with the
filter at mid-scale and draws a static current from VDD through the filter's summing
resistors, in standby (EN low) as in transmit mode; the total power row includes it.

Operating conditions
--------------------

The macro is specified at four corners. Every row is judged at all four unless its
limit names fewer.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDD (V)
     - VDDH (V)
     - Temperature (C)
     - Resistors and capacitors
   * - tt
     - tt
     - 1.8
     - 3.3
     - 27
     - typical
   * - ss_hot
     - ss
     - 1.62
     - 3.0
     - 85
     - high
   * - ss_cold
     - ss
     - 1.62
     - 3.0
     - -20
     - high
   * - ff_cold
     - ff
     - 1.98
     - 3.6
     - -20
     - low

VENV spans 0.5 to 1.8 V at every corner. Phase is the output fundamental against the
drive clock at the bench input, and drain efficiency is output power over the power
drawn from VENV. The crossings of supply against process and of passives against
transistors were run once outside CI (Corner crossings note). Every power-path row
holds there, while the detector start-up misses at ss_hot_rc_low.

Sequencer
---------

An 8-bit command is shifted in MSB first on SCLK rising while CSB is low, and acts at
the eighth bit. CSB high clears the bit counter asynchronously, and bits after the
eighth are ignored until CSB rises, so a frame cut short or overlong never shifts the
next command.

.. list-table::
   :header-rows: 1
   :widths: 10 12 78

   * - Bits
     - Field
     - Meaning
   * - 7:6
     - mode
     - 00 off, 01 transmit (pa_en), 10 test read (pa_en, det_en and route at once,
       then hold after the settle count), 11 off
   * - 5:0
     - settle
     - A test read asserts hold after (settle + 1) x 16 SCLK cycles

SCLK runs at up to 50 MHz, where settle 0 gives 320 ns and settle 63 gives 20.5 us.
The tester must keep SCLK running through the settle count, because the count
advances on SCLK.

Test mode
---------

A test read measures the phase between the output and the drive, as seen through
the detector's two matched channels. The signal channel takes RFOUT through a 0.7 kohm
pad and a three-pole RC ladder into a limiter, and the reference channel takes a replica
of the drive clock, whose amplitude follows VENV, through an identical ladder and limiter.
Each limiter is a chain of six identical current-mode stages that limits from 20 mV at
every corner. A paired-edge comparator reads the lag of the reference behind the signal
on both edges, and its output is filtered onto a hold capacitor and buffered onto TEST.
The reading in degrees is V(TEST) x 360 / VDD, and a lead of RFOUT raises it. It carries
a fixed offset set by the two channels and the comparator (about 15 deg at ss_cold), so a
test compares readings at two envelope levels, and the change of the reading follows the
change of output phase (detector tracking row).

A read proceeds as follows:

- Set VENV to the level to be read, with RFIN running.
- Shift in mode 10 with a settle count. EN, DET_EN and ROUTE are asserted at the
  eighth bit, and TEST follows the filtered reading from then on.
- HOLD is asserted after (settle + 1) x 16 SCLK cycles, and the reading is frozen.
- Read V(TEST) with the tester (load up to 10 Mohm and 20 pF) and convert it to
  degrees.
- Shift in mode 00 or 01 to end the read.

The settle time must cover the detector start-up, so settle 0 (320 ns at 50 MHz) is
enough wherever the start-up row is met (tt, ff_cold). At ss_hot the start-up took
212 ns in the CI run of 97bc806, and at ss_cold the reading was still moving at the
end of the 350 ns run, so no settle count is shown to be enough there. Once
held, the reading moves by no more than the hold droop row allows over 1 ms.

With the detector on, the output phase lies 1.20 to 1.52 deg lower than with it off,
at every corner and almost equally at 0.5 and 1.8 V (model_check against pa_sweep in
the CI run of 97bc806, extracted core), so a test read sees the phase that the
macro has in transmit mode, shifted by that offset.

Triode against conventional cascode bias
----------------------------------------

The conventional bench forces VG2 to 1.5 V through 10 ohm, so that M2 saturates
during conduction. From the CI run of 97bc806 (extracted core, pa_sweep against
conventional):

.. list-table::
   :header-rows: 1

   * - Corner
     - Output at 1.8 V, triode / conventional (dBm)
     - Amplitude error (dB)
     - Phase spread (deg)
   * - tt
     - 11.38 / 6.33
     - 0.28 / 3.43
     - 2.43 / 3.80
   * - ss_hot
     - 9.72 / 3.46
     - 0.47 / 4.78
     - 4.10 / 6.75
   * - ss_cold
     - 11.11 / 4.76
     - 0.21 / 4.94
     - 2.96 / 2.41
   * - ff_cold
     - 12.35 / 8.49
     - 0.44 / 2.43
     - 2.10 / 7.53

The triode bias buys 4 to 6 dB of output and keeps the amplitude within 0.5 dB of the
envelope, where the conventional stage is 2.4 to 5.0 dB off. The over-capacitive drain
already holds the phase, so the triode bias gains 1.4 to 5.4 deg of spread at three
corners and loses 0.6 deg at ss_cold.

Electrical characteristics
--------------------------

.. include:: characteristics.rst

Plots
-----

.. figure:: phase_amplitude.png
   :width: 100%

   Output phase against its value at 1.8 V, and output amplitude, against envelope at
   each corner. The solid lines are the transistor run of model_check on the extracted
   core (its eight table rows and five check points, with the detector on), and the
   dashed lines and crosses are the real-number model read from that table.

.. figure:: efficiency.png
   :width: 100%

   Drain efficiency against envelope at each corner (pa_sweep on the extracted core).

.. figure:: detector_tracking.png
   :width: 100%

   Change of the test reading against the change of output phase from 0.5 to 1.8 V,
   one point for each mismatch sample (det_track on the extracted core). The band is
   the detector tracking limit.

.. figure:: pa_core_layout.png
   :width: 100%

   The drawn core (final driver, M1, M2, VG2 bias), 24307 um2, from the GDS that
   ``make layout`` writes.

The table and the first three plots come from the CI run of 1801d2c on 2026-12-24
(``.ci/run`` on a clean clone, 4744 s on 8 cores), and the layout plot from the GDS that
``make layout`` writes. ``make datasheet RUN=... CORE_RUN=... LABEL="..."`` writes every plot and the
table again from the run folders that it is given.

Real-number model
-----------------

``model/polar_pa_model.sv`` gives the output amplitude and phase against VENV, the
detector's reading and the TEST pin from a table of the corner, interpolated linearly.
model_check makes the table from a transistor run of the whole macro at eight envelope
levels and compares the model with the same run at five other levels, so the model
rows above hold at each corner on the extracted core. On an OFDM-like record the model
gives an EVM of 7.33 % with the tt table, nearly all of it from clipping the envelope
into 0.5 to 1.8 V (Real-number model note).

Open items
----------

The macro's sign-off ends in SIGNOFF OPEN. What is still open, each row with its figure
in ``signoff/pending``:

- The detector's replica is the third design's. Its own phase moves up to 2.24 deg with
  VENV at ss_hot and it feeds 2.2 to 3.2 % of its 0.5 V fundamental through at VENV = 0,
  so the channel, replica and comparator rows miss at the slow corners, and the
  operating phase spans 98 to 201 deg. Detector tracking is met at the four locked
  corners all the same (0.09 to 1.76 deg over 40 samples), but with fast devices at
  1.62 V it misses at 85 C (3.32 deg) and at -20 C (4.75 deg), where VENV at 1.8 V stands
  above VDD and the replica's own phase moves most. The other six crossings of 1.62 and
  1.98 V with -20 and 85 C meet it, with 0.16 deg to spare at the least (scratch runs,
  ten samples each, extracted core; Corner crossings).
- At ss_hot the start-up takes 212 ns, and at ss_cold the reading is still moving at the
  end of det_start. At ss_cold the polar run's held reading moves 0.55 deg after hold,
  so its phase error is withheld.
- Behind the 0.7 kohm pad the limiter works lower on its curve at ss_hot, where its
  change difference (0.81 deg) and slope (0.57 deg/dB) miss.
