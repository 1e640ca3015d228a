Real-number model
=================

The real-number model (``model/polar_pa_model.sv``) stands in for the macro where a
transistor run would be too long: around the test-mode sequencer, and for records such
as an OFDM envelope. It reads a table made from a transistor run of the whole macro at
one corner, and it has no clock of its own apart from the update step of its detector
filter.

Equations
---------

The table holds rows of envelope :math:`v_k`, RFOUT peak amplitude :math:`A_k`, phase
:math:`\phi_k` against the RFIN drive and detector reading :math:`\rho_k`. Between two
rows every column is interpolated linearly in VENV:

.. math::

   A(v) = A_k + \frac{v - v_k}{v_{k+1} - v_k} (A_{k+1} - A_k),
   \qquad v_k \le v \le v_{k+1}

and likewise for :math:`\phi(v)` and :math:`\rho(v)`. Below the first row the amplitude
is :math:`A_1 v / v_1`, and above the last row :math:`A_n v / v_n`. The phase and the
reading hold the values of the nearest end row there. The outputs are:

- ``amplitude_v`` is :math:`A(v)` while EN is asserted, else 0
- ``phase_deg`` is ``drive_phase_deg`` plus :math:`\phi(v)`
- ``reading_deg`` is :math:`\rho(v)` while DET_EN is asserted, else 0

The reading is the size of the phase between the XOR inputs, as on the transistors.
A step of the drive phase moves both XOR inputs, so it leaves the reading alone, and
only VENV moves it.

The detector filter is one state :math:`s`, updated every ``STEP_NS``:

.. math::

   s \leftarrow s + \left(1 - e^{-\Delta t / \tau}\right) (\rho_\mathrm{out} - s)

where :math:`\rho_\mathrm{out}` is ``reading_deg``. The state therefore tracks the
reading while DET_EN is asserted and decays toward 0 while it is not. It is frozen
while HOLD is asserted. The TEST pin gives ``VDD`` x :math:`s` / 360 while ROUTE is
asserted, and is high impedance (``test_hiz`` asserted, ``test_v`` at 0) otherwise.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Default
     - Meaning
   * - ``TABLE``
     - ``model_table.txt``
     - table file
   * - ``VDD``
     - 1.8
     - detector supply, V
   * - ``FILTER_TAU_NS``
     - 20.0
     - detector filter time constant, ns
   * - ``STEP_NS``
     - 1.0
     - update step of the filter, ns

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Type
     - Meaning
   * - ``drive_phase_deg``
     - in
     - real
     - phase of the RFIN clock
   * - ``venv``
     - in
     - real
     - envelope, V
   * - ``en``, ``det_en``, ``hold``, ``route``
     - in
     - logic
     - control pins of the macro
   * - ``amplitude_v``
     - out
     - real
     - RFOUT peak amplitude into 50 ohm
   * - ``phase_deg``
     - out
     - real
     - RFOUT phase
   * - ``reading_deg``
     - out
     - real
     - what the detector reads now
   * - ``test_v``
     - out
     - real
     - TEST pin voltage while ROUTE is asserted
   * - ``test_hiz``
     - out
     - logic
     - TEST is high impedance

The time constant comes from det_start at tt on the extracted core. After its
overshoot the test reading falls toward its final value with a time constant of 18 to
19 ns (a fit from 135 to 195 ns), and we rounded it to 20 ns. The two RC sections into
the hold capacitor give an Elmore delay of about 24 ns.

Icarus 13 gives a string parameter only a literal, not another parameter or a
localparam, so a bench that instantiates the model passes ``TABLE`` as a literal or a
macro (``model/model_driver.sv`` takes ``MODEL_TABLE`` from the command line).

Table format
------------

A table is a text file. Lines that begin with ``#`` and blank lines are skipped, and
every other line is a row of four numbers: ``venv_v amplitude_v phase_deg
reading_deg``. VENV must rise strictly from row to row, and there must be at least two
rows. A missing file, fewer than two rows, a row that does not read as exactly four
numbers, or a VENV that does not rise stops the simulation with ``$fatal`` and a
message that names the file and the line. The phase column is unwrapped along VENV so
that interpolation never crosses the +-180 deg fold.

How model_check makes and checks the table
------------------------------------------

``model_check`` is one command bench of ``signoff/polar_pa.toml`` and runs at every
corner. Its deck (``benches/model_check.sp``) includes the corner's header and netlist
from signoff and runs the whole macro with the supplies, drive and kit buffers of
pa_sweep, a 50 ohm load and DET_EN asserted from the operating point. VENV steps
through 13 dwells in one transient of 108 ns: 12 ns at 0.5 V, then 8 ns a level with
2 ns ramps. The levels rise in order so that every step is small.

- table rows at 0.5, 0.7, 0.9, 1.1, 1.3, 1.5, 1.65 and 1.8 V
- check points at 0.6, 0.8, 1.0, 1.2 and 1.4 V

The rows lie 0.2 V apart from 0.5 to 1.5 V, so every check point falls midway between
two rows, where a linear interpolation errs most. The last two rows split 1.5 to 1.8 V
evenly. The post script (``benches/model_check_post.py``) measures each dwell over its
last 12 carrier periods. Amplitude and phase come from the fundamental of RFOUT
against the drive, and the reading from the phasors of the two XOR inputs. At tt the
phase and amplitude of the first and second halves of each window agree within
0.01 deg and 0.001 dB. A dwell whose output lies more than 3 dB from the expected
amplitude stops the script before the table is written, and no figure is printed.

The script writes ``model_table.txt``, runs the model in Icarus at the five check
points and on a 0.01 V grid from 0.5 to 1.8 V, and writes ``model_points.txt`` and
``model_curve.txt`` beside it. It prints the worst phase error and the worst amplitude
error, 20 log10 of the model's amplitude over the transistors', over the check points,
and the phase spread of the model's curve. A failed ngspice run, a missing or garbled
record, or a ``$fatal`` in Icarus ends the command with a non-zero exit and no figure.

.. list-table::
   :header-rows: 1

   * - Corner
     - phase_err_deg
     - amp_err_db
     - model_spread_deg
     - Spread of the 13 dwells (deg)
     - Run time (s)
   * - tt
     - 0.107
     - 0.022
     - 2.29
     - 2.29
     - 49
   * - ss_hot
     - 0.098
     - 0.030
     - 3.78
     - 3.87
     - 45
   * - ss_cold
     - 0.121
     - 0.042
     - 2.64
     - 2.72
     - 46
   * - ff_cold
     - 0.171
     - 0.026
     - 2.03
     - 2.03
     - 54

The figures come from ``signoff sim signoff/polar_pa.toml model_check --corner X`` on
the extracted core, one corner at a time. The limits are 2 deg and 0.5 dB, and our own
row holds the model's spread to 10 deg.

The planted M2 bias fault has a second entry aimed at ``model_spread``. On a patched
copy the model's spread is 3.21 deg at tt and 4.02 deg at ff_cold, so the fault does
not move it past 10 deg there. At ss_hot the 1.8 V dwell lies 3.26 dB below the
expected output, so no figure is printed and the row fails. Without the gate the
13 dwells there span 5.42 deg.

OFDM record
-----------

We ran the model in Icarus on the model_check table of corner tt
(``build/signoff/polar_pa.sim.model_check/spec/model_check/tt/model_table.txt``, from
``signoff sim signoff/polar_pa.toml model_check --corner tt`` on the extracted core)
with the record ``tests/cases/ofdm_record.txt``, which ``model/ofdm_record.py`` wrote
with seed 20261. The record holds 48 symbols of 64 subcarriers, 52 of them used with
16-QAM, at 80 MS/s, band-limited to the used subcarriers. Its envelope is scaled to 0.95
V rms and clipped to 0.5 to 1.8 V, and its phase is the drive phase. Of the envelope
scales from 0.7 to 1.2 V rms in 0.05 V steps this one costs the least EVM in the two
clips. It leaves 24.0 % of the samples on the 0.5 V floor and 2.7 % at 1.8 V.

The output is the complex baseband of the model's amplitude and phase. EVM is taken over
every used subcarrier after one complex gain, and the adjacent channels are centred 20
MHz either side of the carrier, each as wide as the used band. The mapping alone (output
amplitude in proportion to VENV, no phase change) shows what the clipping costs before
the model adds its own curves. At 0.5 V the table's amplitude lies -0.19 dB from
proportion with its 1.8 V row, which shifts the floor clip. The spectrum is that of the
sampled record, so regrowth beyond 40 MHz folds back into the plotted span.

.. list-table::
   :header-rows: 1

   * - Output
     - EVM (%)
     - Lower adjacent (dBc)
     - Upper adjacent (dBc)
   * - ideal record
     - 0.00
     - -116.6
     - -117.2
   * - mapping alone
     - 7.58
     - -25.5
     - -25.9
   * - model, table tt
     - 7.33
     - -25.5
     - -25.9

.. image:: model_ofdm.png

``make model-ofdm`` repeats the run.
