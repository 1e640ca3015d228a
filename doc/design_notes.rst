Design notes
============

Each entry is a failure met while building the macro, with its cause and the fix
that was made. Figures are from the schematic at the typical corner unless stated.

Gate duty cycle of M1
---------------------

The first drive chain put M1's gate high for 70 % of the carrier period instead of
50 %. The NAND2's 1.5 um pull-ups were too weak against its stacked pull-down, so
its output rose late and every later stage carried the error. We widened the NAND
pull-ups to 4 um. The duty cycle at the gate is now 50.0 %, with an input
capacitance still below 20 fF.

Floating node in the stacked shunt capacitor
--------------------------------------------

The shunt capacitance is two MIMs in series for the drain swing. Their middle node
had no DC path, and the operating point failed with a singular matrix. Two 1 Mohm
res_high_po bleeds now split the DC across the stack.

Phase spread of the first load network
--------------------------------------

With the textbook class-E shunt capacitance (0.685/(omega R) at R = 150 ohm, which
M2's drain capacitance alone nearly fills) the output phase moved by 21 deg from 0.5
to 1.8 V. An AC run of the core with M1 off shows why: the drain sees 1.15 pF at
0.1 V but only 0.18 pF above 2.2 V. While the drain is below VG2 - Vth2, M2 conducts
and adds node X and its own channel (about 0.9 pF) to the drain. At a 0.5 V envelope
this holds for almost the whole off time, and at 1.8 V for a small part of it. The
network is therefore tuned at high envelope and far too capacitive at low envelope.

Narrower switches and a lower R_drain did not help (24 to 36 deg). A neutralising
capacitor from the predriver output to node X made the spread worse and was dropped.
What works is to put the drain on the capacitive side at every envelope, where the
phase is flat, and to hold M2 in triode with more overdrive:

- shunt MIM 0.4 pF beside the devices (about twice the class-E value)
- VG2 raised from 2.5 to 2.65 V
- series resonator at a loaded Q of 0.8, to win back part of the efficiency

The spread is now 6.4 deg at tt (8.0 deg at ss_hot) with 34.9 % drain efficiency at
1.8 V. The price is about
5 points of efficiency at 1.8 V against the first network.

Phase steps of the drive source
-------------------------------

The polar_run drive takes its phase from pwl() in a B source. Past its last point
pwl() extrapolates with the last slope, so the phase ran away after the last step.
A final point at 1 s now holds the phase.

Reset of the sequencer in co-simulation
---------------------------------------

Icarus starts with every d_cosim input at 0, before its processes wait on an edge,
so a reset that is low at time zero is never seen and the outputs stay unknown until
the first clock. The benches raise RST_N at time zero and pulse it low from 2 to
15 ns.

Current peak of the switch in pa_sweep
--------------------------------------

The first search for M2's operating point at the switch current peak took the
highest node X while M1's gate was above half swing. That instant fell on the gate's
falling edge, where X is already rising, and read M2 as saturated (VGS 1.11 V,
VDS 1.55 V). The search now takes the top tenth of the gate swing, where M1 is fully
on, and reads VGS 2.58 V and VDS 0.22 V.

Test-mode detector
------------------

The first-cut detector reads the phase but misses its tracking figure by far
(29.4 to 35.7 deg at tt over ten mismatch samples, against 3 deg). Runs of the
blocks on their own and in the whole macro show three causes:

- The signal limiter switches later on the slower input slope of a small output.
  Its delay moves by about 8 deg between the 0.30 V and 1.1 V peak outputs, while
  the reference limiter sees the same square wave at every envelope.
- The XOR loses pulses narrower than about 70 to 90 ps, and its slope near 90 deg is
  1.5 to 2.5 instead of 1. At ss_hot it reads about 2 deg for a 72 deg input.
- At ss_cold the self-biased input stage sits near threshold (Vtn plus the magnitude of Vtp is about
  1.66 V against 1.62 V), and the limiters switch only at some inputs. polar_run
  reads 0 deg there for a 74 deg input, while det_start reads 89.9 deg.

A replica reference was tried in a scratch copy: a res_high_po pull-up from VENV and
a small switch gated by the final driver's input, so that the reference limiter sees
an envelope-scaled signal like RFOUT. It cancels the limiter's amplitude effect at tt
(0.68 deg), but it fails at every other corner (3.9 to 6.8 deg, the XOR dead at both
ss corners), fails two of five mismatch samples at tt (3.8 and 3.9 deg), and draws
about 7 mA from VENV in test mode. It was not adopted. The detector needs an XOR that
keeps 40 ps pulses at ss_hot without loading the limiters, and a limiter input stage
that switches at 1.62 V and -20 C. Until then the tracking, start-up and corner rows
of the detector stay open.

VG2 decoupling short of its value
---------------------------------

The VG2 node was meant to carry 50 pF. An AC run of the two thick-oxide MOS
capacitors gave 11.6 pF, not the 25 pF assumed, so the node had 37 pF and 33 mV of
carrier ripple at tt. Four MOS capacitors (23 pF) and two 82 um MIMs (27 pF) now give
50 pF, and the ripple is 24 mV.

Drawn core
----------

``layout/pa_core.py`` draws the core from layers with klayout.db, and ``make layout``
writes ``build/gds/pa_core.gds``. Every size is a parameter at the top of the script.
M1 and M2 are single rows of vertical fingers side by side, with their drain and source
straps on met2 to met4. M1's drain strap and M2's source strap are one piece (node X).
The final driver sits left of M1, its g1 strap dropping onto M1's gate bus.

The VG2 bias has two stacked diode-connected replicas, placed right of M2 in the same
orientation and inside M2's guard ring. rep1 has its drain and gate on vg2 and its
source on rmid, and rep2 has its drain and gate on rmid and its source on tap. M2's gate bus runs on in met1 to
rep1's gate and drain, then rises to met2 in the gap between the replicas and passes
over rep2 to the vg2 spine. rep1's source and rep2's drain are joined in met1 across the
top of the two rows, and rep2's drain drops to its own gate bus. rep2's source goes to
rbot's lower head on met3. The divider is six straight res_high_po segments joined in li,
three of 25.67 um for rtop (77 um) and three of 21 um for rbot (63 um). The two chains
no longer have segments of equal length, so the rpm, psdm and npc marker is drawn to the
top of the taller chain.

The four MOS capacitors are three rows of 20 um fingers with their own guard ring,
under the two MIMs.

We sized the switch straps for a 50 mA peak. The technology LEF of the kit's
high-density library allows 2.8 mA/um on met2 and 6.8 mA/um on met3 and met4 (average
current, Tj = 90 C). Against the peak, the three layers together need a 3.0 um wide
strap, and we drew 6.1 um, part over the row and the rest beside it.

Failures met while drawing:

- KLayout flagged licon.2 and the via width rules: the cut arrays rounded each edge to
  the 5 nm grid on its own, which made 0.175 um cuts 0.165 um apart. The arrays are now
  laid out in whole nanometres from one snapped corner.
- via2.1a and via3.1 (non-rectangular cuts): the node X bridge was drawn as a
  via-stitched stack over the two straps, so two via grids at different offsets
  overlapped. The bridge is now plain metal on each layer, and the straps' own vias
  join the layers.
- Magic's LU.2: the 20 um MOS capacitor rows had taps only in the ring round the
  array, more than 15 um from the middle of the upper rows. A p+ tap stripe now runs
  above and below every row (the ring serves below the last).
- diff/tap.3: the first tap stripe under the last row came 0.225 um from the ring, so
  it was dropped there.
- M1's source strap below the row was drawn as three plain metal layers, joined only
  by the row's own vias. When the planted strap fault cut it, the vss label on met4 was
  left floating and LVS reported an untied substrate instead of M1's open sources. The
  strap now carries its own via stack, stopping 0.1 um short of the row's vias.

After these, DRC (KLayout and Magic) and LVS pass. The planted fault
(``tests/faults/m1_source_strap.patch``) moves the strap's top 0.5 um down on every
layer, which stays DRC clean and leaves M1's sources on a net of their own. The stacked
replicas and the new divider lengths met no new failure. DRC, LVS (14 devices and
7 ports) and the planted fault passed on the first run, and the fault's patch still
applies unchanged.

Wiring capacitance from the extraction of the stacked-replica layout, against the
estimates that the schematic carried before:

========  ================  ==========
Net       Extracted (fF)    Estimate
========  ================  ==========
x         175               20
drain     95                30
g1        63                30
========  ================  ==========

Most of it lies inside the finger rows: the interleaved li and met1 stripes of M1
(x to vss, 83 fF) and of M2 (drain to x, 67 fF), and li beside the gates (g1). Taking
met3 and met4 off the straps in a scratch copy removed only 13 fF from node X and
10 fF from the drain, so we kept them.

Results on the extracted core with the stacked replicas (``signoff run
signoff/pa_core.toml``, core_sweep). The run used the first-cut load network, so these
figures will move when the load is retuned.

=========  ===========  ==========  ===================
Corner     de_1v8 (%)   Pout (dBm)  Phase spread (deg)
=========  ===========  ==========  ===================
tt         33.6         9.75        4.6
ss_hot     30.8         7.80        6.3
ss_cold    33.4         8.95        5.4
ff_cold    35.1         10.63       5.9
=========  ===========  ==========  ===================

core_de_1v8 is met at every corner, with 0.8 points of margin at ss_hot. The output
power that core_sweep (pa_sweep on the extracted core) prints at ss_hot is 7.80 dBm,
below the macro's 8 dBm row (pout_1v8). At tt the schematic without wire loads gives
9.96 dBm and 36.2 %, the extracted core 9.75 dBm and 33.6 % (``signoff sim
signoff/polar_pa.toml pa_sweep --corner tt``, with and without ``--schematic``, on the
same load). The added gate and drain capacitance moves the output phase at 0.5 V from
-90.2 to -98.7 deg. The drain carries 65 fF more than its estimate, which a retune of
the load network would take out of the shunt MIM.

The extracted core has 158 devices (one per finger or resistor segment) against 14
instances in the schematic, so the macro's benches run about three times longer on it.
At tt pa_sweep takes 42 s against 14 s on the schematic. On the earlier single-replica
layout, one nominal det_track run took 80 s against 25 s.

.. image:: pa_core_layout.png

The plot shows the drawn layout (``build/gds/pa_core.gds`` from ``make layout``), made
by ``python3 doc/plot_layout.py build/gds/pa_core.gds doc/pa_core_layout.png``. The
black squares mark the port labels.

Retune of the load for margin
-----------------------------

The first cut held every pa_sweep row with no margin for the drawn core (8.02 dBm and
32.2 % at ss_hot). Scratch sweeps of the series-resonator network (ngspice on the signoff
decks, one thread each) moved efficiency and phase spread along one curve. A more
inductive resonator, a smaller shunt MIM, a smaller feed, a lower R_drain, a wider M1, a
narrower or wider M2, a shorter gate duty cycle and a higher VG2 each moved efficiency and
spread together, about 0.8 points of efficiency for each degree of spread at ss_hot. A
thick-oxide MOS varactor from the drain to a 1.5 V node cut the spread to 3.9 deg at tt but
added as much capacitance as it replaced, so the curve did not move either. Most of these
sweeps ran before the start-up file fix below and are used for their trends only.

The loss split of the first cut at tt shows why (scratch run, schematic, 1.8 V): M1 and M2
dissipated 41 % of the DC power, three quarters of it in the 80 ps around M1's turn-on,
with the drain at 79 % of its 3.95 V peak. The feed took 16 %, and the series L0 and the
match Lm 9 % between them. The class-E condition with the drain capacitance of M2 and node
X (0.6 pF and more) needs R_drain near 75 ohm, which would deliver about 59 mW at 1.8 V,
so the over-capacitive operating point stays and the gain has to come from the network.

We replaced the series resonator and the L-match by a high-pass L-match:

- the feed inductor (3.63 nH) is also the shunt arm of the match, with a 0.2 pF shunt MIM
- a stacked 2.17 pF MIM couples the drain to RFOUT; seen from the drain it is 100 ohm in
  parallel with 0.79 pF of linear capacitance, which flattens the phase as the doubled
  shunt MIM did, without an inductor in the signal path
- series traps at 2f0 (4 nH, 0.27 pF) and 3f0 (2 nH, 0.24 pF) at RFOUT, absorbed in the
  match at f0

VG2 now comes from two stacked replicas (res_high_po 77 and 63 um, about 25 uA). VG2 reads
2.69 V at tt, 2.51 V at ss_hot and 2.84 V at ff_cold (scratch runs), against 2.44 and
2.88 V with one replica. With the final load this takes 0.3 deg off the spread at ss_hot and
keeps node X 0.08 V below its 1.98 V rating at ff_cold (0.05 V with one replica). M1, M2
and the final driver are unchanged.

The figures below are from ``signoff sim signoff/polar_pa.toml pa_sweep`` at each corner,
on the schematic with the estimated wire loads.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Pout at 1.8 V (dBm)
     - 11.25
     - 9.85
     - 10.91
     - 12.20
   * - DE at 1.8 V (%)
     - 39.0
     - 40.2
     - 43.5
     - 38.5
   * - DE at 0.5 V (%)
     - 24.4
     - 27.3
     - 29.1
     - 24.0
   * - Phase spread (deg)
     - 4.99
     - 7.78
     - 6.83
     - 3.62
   * - Amplitude error (dB)
     - 0.28
     - 0.33
     - 0.18
     - 0.42
   * - Node X peak (V)
     - 1.75
     - 1.58
     - 1.57
     - 1.90
   * - Turn-on share of drain peak (%)
     - 77.9
     - 75.3
     - 73.5
     - 91.7
   * - H2, H3 at RFOUT (dBc)
     - -28.7, -30.0
     - -23.8, -25.0
     - -25.9, -21.9
     - -17.2, -17.8
   * - M2 VGS, VDS at the current peak (V)
     - 2.53, 0.37
     - 2.23, 0.60
     - 2.34, 0.44
     - 2.73, 0.38
   * - Total power (mW)
     - 41.1
     - 29.1
     - 33.4
     - 51.9

The first cut carried -16.8 dBc of H2 and -44.2 dBc of H3 at tt (scratch run). The RFOUT
amplitude at 1.8 V is now 1.15 V at tt, which pa_sweep takes as its expected amplitude.
The conventional bench (VG2 forced to 1.5 V) gives 0.71 V and 9.5 deg of spread at tt,
with 2.85 dB of amplitude error.

Loss split at 1.8 V, tt (scratch run of the final schematic with the same decks and
start-up file, device currents saved; it agrees with pa_sweep to 0.01 dB). The switch loss
is split by time: the 80 ps from 20 ps before M1's gate crosses half swing is drain
charge, the rest is conduction.

.. list-table::
   :header-rows: 1

   * - Share of the 34.2 mW from VENV
     - mW
     - %
   * - Output at f0
     - 13.32
     - 39.0
   * - Drain charge at turn-on (M1 and M2)
     - 10.18
     - 29.8
   * - Switch conduction (M1 and M2)
     - 5.49
     - 16.1
   * - Feed inductor
     - 4.51
     - 13.2
   * - 2f0 and 3f0 traps
     - 0.53
     - 1.6
   * - Harmonics into the load
     - 0.49
     - 1.4
   * - Rest (gate and junction currents the channel current leaves out)
     - -0.37
     - -1.1

The series L0 and the match Lm are gone, so they take nothing. M2 is unchanged, so its
drain capacitance against voltage is as recorded above.

Scratch runs against signoff
----------------------------

Our first scratch runs of the signoff decks with plain ngspice read 8.20 dBm and 7.6 deg
at ss_hot where ``signoff sim`` read 8.02 dBm and 8.0 deg from the same deck and cells.
signoff starts ngspice with its own start-up file, which sets ``ngbehavior=hsa``. The
scratch runs now use the same start-up file and agree to the printed digit. The sweeps
before the fix are used for trends only, and the figures in these notes come from runs
after it.

Harmonics of the high-pass match
--------------------------------

With one 2f0 trap the match passed the third harmonic: -10.5 dBc at tt and -9.7 dBc at
ff_cold (pa_sweep, schematic), against -44.2 dBc through the L-match. We added the 3f0
trap and retuned the coupling capacitor and the feed for it. It costs about one point of
efficiency at tt.

Planted fault on the M2 bias
----------------------------

In the retuned network a saturated M2 moves the phase less than before. The conventional
bench at VG2 1.5 V reads 9.5 deg at tt, and a VG2 of 1.72 V reads 9.8 deg, so no bias slip
gives a printed spread above 10 deg at tt while the output stays within 3 dB of its
expected amplitude. The planted fault takes VG2 one replica down the stack (1.52 V at tt).
At ff_cold pa_sweep reads 14.3 deg of spread. At tt, ss_hot and ss_cold one or more
windows fall 3.3 to 8.2 dB below the expected output, so phase_spread is not printed and
the row is not measured (pa_sweep on a patched copy, schematic). A saturating M2 is now
caught first by the amplitude and output rows.

Open targets
------------

The drain efficiency at tt is 39.0 % against the 40 % target. With the load of "Phase spread
at the low MIM corner" it is 38.7 % on the schematic and 38.0 % extracted. The three
attempts below were made on the earlier load:

- One 2f0 trap, R_drain 110 ohm: 40.1 % and 11.09 dBm at tt (pa_sweep), but H3 at
  -10.5 dBc.
- Two traps, R_drain 110 ohm and a 3.55 nH feed: 38.7 % at tt with 8.7 deg of spread at
  ss_hot (scratch run).
- Two traps, R_drain 90 ohm: 39.8 % and 11.5 dBm at tt, at the top of the power target,
  with 7.8 deg at ss_hot (scratch run).

M1 still turns on with the drain at 73 to 92 % of its peak, and drain charge is the
largest loss. The phase spread holds only while the drain is over-capacitive, so the
class-E condition is not reached.

Detector operating point after the retune
-----------------------------------------

The high-pass match moves RFOUT ahead of M1's gate by about a quarter period. polar_run at
tt (schematic) reads an M1-gate-to-RFOUT phase of 176.8 deg, where the first cut gave
about 89 deg, so the XOR sits near its fold instead of the middle of its 45 to 135 deg
range. The run still passes its test-read check (reading 180.0 deg) and gives a phase
error of 4.8 deg and a settling time of 1.6 ns. The detector's reference path needs about
a quarter period of delay to bring the XOR back to 90 deg.

Phase spread at the low MIM corner
----------------------------------

The high-pass match held the locked corners but failed the phase spread at two corner
crossings, both hot, at 1.62 V and with the MIMs at their low end: 12.47 deg at
ss_hot_rc_low and 10.03 deg at ff_hot_1v62 (``signoff sim signoff/crossings.toml pa_sweep
--corner C --schematic``). The locked ss_hot, which differs from ss_hot_rc_low in its
passives alone, read 8.38 deg in the same session on the two-replica schematic.

The envelope moves the phase through the devices' capacitance, not through the MIMs. As
the swing grows, M2 conducts and ties node X to the drain for a smaller part of the off
time, so the drain capacitance falls with the envelope (the AC run in "Phase spread of the
first load network"). At ss_hot_rc_low the phase stays within 0.6 deg from 0.5 to 0.8 V and
then advances steadily, from -60.5 deg at 0.9 V to -49.5 deg at 1.8 V. The MIMs are
linear and only set how far a given change of device capacitance moves the phase.
The output phase follows the angle of the drain admittance G + jB, which moves fastest
near B = 0, and the device capacitance is smallest at the top of the envelope. A drain
that the linear network leaves inductive therefore passes close to resonance at 1.8 V.

The kit's MIM corners move the density by about 11 % (2.0 fF/um2 nominal), and every
capacitor of the load moves with it. An AC run of the load alone at f0 (50 ohm at RFOUT,
the feed returned to an AC ground) gives the drain admittance below. The low corner leaves
the drain about 1.2 mS more inductive than nominal.

=========  ==================  ==================
MIMs       Old load G, B (mS)  New load G, B (mS)
=========  ==================  ==================
low        11.27, -2.68        12.73, -0.41
nominal    11.60, -1.50        13.00, +0.80
high       11.80, -0.08        13.15, +2.29
=========  ==================  ==================

Scratch runs at ss_hot_rc_low (schematic, start-up file as signoff) that brought one group
of MIMs back to its nominal area each took part of the spread: the shunt MIM to 11.72 deg,
the coupling MIM to 12.00 deg and the two trap MIMs to 11.09 deg. The extracted wiring does
not close it either. The old load on the extracted core read 11.44 deg at ss_hot_rc_low
(scratch run on the extracted netlist that signoff writes).

We moved the drain to the capacitive side at every MIM corner and raised its conductance,
which lowers the phase shift for each mS of susceptance:

- feed from 3.63 to 4.1 nH (2.0 mS less inductive susceptance at the drain)
- coupling MIM from 2.17 to 2.72 pF (two 52 um squares in series), which brings the drain
  resistance from 102 to 88 ohm with its parallel capacitance almost unchanged (0.86 to
  0.88 pF, AC run of the load without the feed)
- shunt MIM and traps unchanged

Either change alone falls short, and the larger feed costs efficiency that the coupling
MIM wins back. In scratch runs (ss_hot_rc_low on the schematic, ff_cold with the three
extracted capacitances of "Drawn core" added to ground), a 3.95 nH feed alone gave 9.60 deg
with 34.2 % at ff_cold (35.8 % before), a 3.27 pF coupling MIM alone 11.30 deg with 38.0 %,
and the two together with a 4.05 nH feed 8.39 deg with 36.2 %. Larger trap MIMs reached
11.09 deg but dropped ff_cold to 33.2 %. The 3.27 pF and 4.05 nH pair held every row, but
it gave 11.72 dBm and 44.4 mW at tt on the schematic (11.64 dBm and 45.0 mW extracted),
above the 10.5 to 11.5 dBm and at the 45 mW of the typical budgets ("Polar class-E PA
macro: architecture", section "Budgets"). The smaller coupling MIM keeps the output inside
that range for 0.8 points of efficiency at tt.

Results of the new load from ``signoff sim signoff/polar_pa.toml pa_sweep --corner C`` and
``signoff sim signoff/crossings.toml pa_sweep --corner C``, on the schematic
(``--schematic``) and on the extracted two-replica core:

.. list-table::
   :header-rows: 1

   * - Corner
     - Netlist
     - Pout 1.8 V (dBm)
     - DE 1.8 V (%)
     - DE 0.5 V (%)
     - Phase spread (deg)
     - Amplitude error (dB)
     - Node X peak (V)
   * - tt
     - schematic
     - 11.50
     - 38.7
     - 25.3
     - 3.32
     - 0.23
     - 1.75
   * - ss_hot
     - schematic
     - 10.04
     - 39.0
     - 27.6
     - 5.25
     - 0.42
     - 1.59
   * - ss_cold
     - schematic
     - 11.22
     - 42.8
     - 29.8
     - 4.56
     - 0.24
     - 1.58
   * - ff_cold
     - schematic
     - 12.48
     - 38.3
     - 24.9
     - 2.68
     - 0.38
     - 1.90
   * - ss_cold_1v98
     - schematic
     - 12.06
     - 38.2
     - 26.8
     - 3.77
     - 0.16
     - 1.89
   * - ff_hot_1v62
     - schematic
     - 10.82
     - 40.2
     - 26.4
     - 6.62
     - 0.19
     - 1.62
   * - ss_hot_rc_low
     - schematic
     - 10.07
     - 41.6
     - 28.5
     - 8.20
     - 0.24
     - 1.61
   * - ff_cold_rc_high
     - schematic
     - 12.43
     - 36.9
     - 26.7
     - 3.82
     - 0.16
     - 1.89
   * - tt
     - extracted
     - 11.42
     - 38.0
     - 23.9
     - 2.54
     - 0.28
     - 1.70
   * - ss_hot
     - extracted
     - 9.77
     - 37.5
     - 25.7
     - 4.17
     - 0.45
     - 1.53
   * - ss_cold
     - extracted
     - 11.07
     - 41.8
     - 28.0
     - 3.29
     - 0.22
     - 1.53
   * - ff_cold
     - extracted
     - 12.40
     - 36.8
     - 23.0
     - 2.16
     - 0.43
     - 1.89
   * - ss_cold_1v98
     - extracted
     - 12.01
     - 37.5
     - 25.3
     - 3.16
     - 0.23
     - 1.81
   * - ff_hot_1v62
     - extracted
     - 10.70
     - 39.2
     - 24.6
     - 5.59
     - 0.24
     - 1.57
   * - ss_hot_rc_low
     - extracted
     - 9.81
     - 40.5
     - 26.9
     - 7.24
     - 0.26
     - 1.54
   * - ff_cold_rc_high
     - extracted
     - 12.40
     - 36.0
     - 25.0
     - 3.50
     - 0.23
     - 1.81

Total power at tt is 43.2 mW on the schematic and 43.9 mW extracted. M2's gate-drain
peak stays below 0.9 V at every corner. At ss_hot_rc_low the phase now advances 7.9 deg
from 0.9 to 1.8 V (schematic), against 11.0 deg with the old load. H2 at RFOUT rises at
ss_hot, to -21.4 dBc on the schematic (-24.9 dBc before).

The RFOUT amplitude at 1.8 V and tt is 1.19 V on the schematic and 1.18 V extracted, and
pa_sweep now expects 1.18 V. The output phase at tt moved by -4.6 deg (0.5 V window, both
netlists), so the detector operating point in "Detector operating point after the retune"
moves by about as much. polar_run was not rerun.

With the new load the planted M2 bias fault reads 10.19 deg at ff_cold, and at tt, ss_hot
and ss_cold one or more windows fall more than 3 dB below the expected output, so
phase_spread is not printed (pa_sweep on a patched scratch copy of the core, schematic).
The conventional bench (VG2 forced to 1.5 V) reads 5.69 deg at tt on the schematic and
3.94 deg extracted, with 3.3 dB of amplitude error. Its output at 1.8 V is 0.68 V on the
schematic, against the 0.71 V it expects.

Test-mode detector, second design
---------------------------------

The second design compares RFOUT with an envelope-scaled replica of the
drive, so that both limiters see the same amplitude and edge rate and their
amplitude-dependent delays cancel. The blocks are:

- det_replica: an enable gate fed from the predriver output, a phase split (inverter and always-on pass gate), skewed switch drivers
  and a half bridge from VENV (transmission gate up, NMOS down), each switch
  behind about 700 ohm of res_high_po
- det_limiter: 90 fF MIM tap, low-threshold input stage with a 4.3 kohm
  self-bias resistor, three further inverters; two identical copies
- det_xor: true and complement of each input from matched inverter and pass
  gate, an AOI22 that drives the filter resistor directly
- det_filter: 3 kohm and 0.5 pF, 1 kohm and 0.5 pF, then a T-switch into a
  5 pF hold capacitor whose middle node follows TEST while held
- det_buffer: thick-oxide PMOS pair with a degeneration resistor between the
  sources, NMOS common-source second stage, Miller compensation, bias from a
  res_high_po switched by ROUTE, about 275 uA from VDDH at tt

Each feedback loop carries a Tian probe pair (a zero-volt source in series and
a zero current source), which det_stability drives and every other bench
leaves at zero.

We met the following failures on the way, in the order we met them.

Limiter delay against amplitude. With a 100 kohm self-bias resistor the
limiter's delay moved 27 deg between the 0.24 V and 1.0 V taps (k of 8.6 deg V
in a block run at tt), because the first two stages pass from a slow linear
range into hard switching. A 4.3 kohm resistor makes the input stage a
wideband shunt-feedback amplifier, and the 90 fF tap keeps the gate amplitude
above its slope-limited range. det_blocks now prints k = 1.41 deg V over the
range and 1.86 deg V between 0.24 and 0.27 V (tt).

Replica loaded by the limiter. The limiter's input is now a low impedance, so
a 2 kohm replica saw the whole 90 fF tap as load, gave 190 ps edges, half the
expected swing and a duty cycle of 58 to 72 %. The bridge resistors went to
about 700 ohm and the switches to 16 to 32 um. The two halves of the
transmission gate also turned on 30 ps apart, because the inverter of the
phase split carried three times the load of the pass gate; this moved the
rising edge by 15 deg with the envelope. After resizing the split, the
reference limiter's phase moves 4.3 deg from 0.5 to 1.8 V against 4.4 deg for
the signal limiter (det_blocks, tt), and the phase at the XOR inputs follows
the output phase within 0.2 deg in det_track at tt. The duty cycle is still
54.0 to 54.5 % against 50 +- 1 %: the falling edge starts late because the
pull-down driver turns on slowly.

Buffer polarity and slewing. The first buffer had its pair the wrong way round
and railed. Once fixed, det_start overshot by 24 deg at 150 ns: the Miller
capacitor slewed at about 22 V/us while the output current source could only
slew the 20 pF tester load at 10 V/us, so the first stage saturated. The tail
sources now carry the bias current only, the degeneration resistor is halved
and the output source is twelve times the bias. Start-up is 175 ns at tt, the
buffer's margin 77 deg and its loop gain 69 dB.

XOR slope. The XOR has no hold input any more, since the T-switch after the
filter keeps its charge and leakage off the held node. Three XOR structures
were tried:

- an AOI22 with one-inverter complements into a large output inverter lost
  every pulse narrower than about 100 ps at tt
- a pass-gate selector with a two-inverter output read 0 deg below 75 deg and
  180 deg above 120 deg, because each of its three cascaded nodes had 50 to
  100 ps edges
- an AOI22 driving the filter resistor directly, with matched true and
  complement inputs, reads with a slope of 1.12 from ideal 30 ps inputs, but
  1.46 from the limiters (det_blocks, tt, phase steps of 45 to 135 deg) and
  about 1.8 near 80 deg in the macro

A run at 244 MHz reads with a slope of 1.01, so the excess is dynamic: pulses
of either sign narrower than about 100 ps lose area in the series stacks. The
XOR slope is the main term of the tracking error at tt and stays open.

Operating phase over corners. Without centring the XOR sat at 28 to 33 deg at
tt. Two inverters in the replica brought it to 88 to 93 deg at tt, but the
replica's gate delays and its RC moved it to 140 to 148 deg at both ss corners
and 64 to 71 deg at ff_cold. A res_high_po and MIM delay in place of the
inverters moved more with the corners, not less. Faster centring inverters put
it at 75 to 80 deg at tt and 115 to 119 deg at ss_hot.

Channel match at ss_hot. At ss_hot the phase at the XOR inputs moves 3.3 deg
the wrong way while the output phase moves 6.0 deg, so the channels no longer
cancel there. The transmission gate of the replica is weakest at 1.62 V, where
both its halves have little overdrive at mid-envelope, and the gate skew that
was balanced at tt opens again. This is open.

Hold. The T-switch keeps the held node in place. det_hold reads a droop of
0.0007 deg over 1 ms at tt and 0.010 deg at ss_hot, with the XOR output at the
far rail. The hold step is -0.03 to 1.26 deg over the corners and is not part
of the droop row.
A first det_hold record at ss_hot was refused by its post script because
wrdata printed two equal time stamps with seven digits; the deck now prints
twelve.

Limiter loop at ff_cold. det_stability reads 63 deg for the signal limiter's
self-bias loop at tt and 70 deg at both ss corners, but 10 deg at ff_cold.
There the return ratio reads 3.5 dB at -180 deg from low frequency up to
300 MHz, and at tt it reads 0.52 at 0 deg at 10 MHz. A DC sweep of the input
stage with its gate forced gives a gain of about -11 at its trip point at tt,
so the probe does not yet read the loop it breaks. The Tian formula itself
gave the analytic margin (52.1 deg) on a two-pole test loop. The cause is a
second loop through the limiter's header, described under "Detector loops"
below.

The figures below were taken on the load before the high-pass match, from the
schematic, one run each, with no mismatch samples (`signoff sim` at the corner
named). "Detector on the high-pass load" gives the current ones.

=================================  ======  ======  =======  =======
Figure                             tt      ss_hot  ss_cold  ff_cold
=================================  ======  ======  =======  =======
det_track.track_err_deg            3.68    none    none     0.68
det_track.xor_phase_deg (1.8 V)    80.3    115.1   122.3    60.1
det_track.ripple_deg               0.50    1.31    1.54     0.44
det_start.startup_ns               180     none    none     128
det_stability.phase_margin_deg     none    69.3    68.7     none
det_stability.pm_buffer_deg        76.7    76.2    80.9     76.6
det_hold.droop_deg                 0.0007  0.0099  0.0016   0.0003
=================================  ======  ======  =======  =======

det_blocks at tt prints a replica duty cycle of 54.0 to 54.75 %, a limiter k of
1.41 deg V (1.86 deg V between 0.24 and 0.27 V) and an XOR slope of 1.46.

Detector on the high-pass load
------------------------------

On the high-pass load the second design put the XOR near its fold: 159 deg at
tt, 161 at ss_hot, 147 at ss_cold and 117 at ff_cold (det_track, schematic,
before the change below). The AOI22 lost its narrow low pulses there, and the
test readings at tt were 127 and 200 deg, 33 and 40 deg from the XOR-input
phase.

Re-centring. Scratch runs of the macro (schematic, the det_track drive and
supplies, phases of each node from 12 periods at 0.5 and 1.8 V) showed where
the phase goes at tt:

- RFOUT lags the predriver output by 50 deg (gate driver and load)
- the replica output lagged the predriver output by 210 deg, about 70 of them
  in the two centring inverters
- the two limiters lag their inputs by 110 to 117 deg each

We removed the centring inverters, so the enable gate now takes CK straight
from the predriver output, and the replica's three gates and its bridge RC
give a lag of 137 deg at tt. Both channels now hold only gate stages and the
limiters. At the ss corners RFOUT falls behind M1's gate (gate-to-RFOUT 156 to
161 deg at ss_hot against 172 to 175 deg at tt), which takes back part of the
replica's extra delay, and the XOR-input phase spans 57 to 110 deg over the
four corners on the schematic (table below). The least margin to the 45 to
135 deg range is 12 deg at ff_cold on the schematic.

Replica duty cycle. In the macro the replica's duty cycle was 62 % at tt and
80 % at ss_hot (scratch runs, share of the period above half its swing).
The enable NAND's 4 um pull-up rose slowly into the phase split, and every
later stage widened the error. The NAND now has 8 um pull-ups and 10 um
pull-downs. The replica now reads 54 % at tt and 61 % at ss_hot in the macro
(share above its mean, as det_blocks counts it), and
det_blocks prints 51 % at both envelopes from its symmetric clock (the
predriver output itself is at 52 % at tt and 54.5 % at ss_hot).

Readings at the ss corners. A digital XOR of the thresholded limiter outputs
reads within 2 deg of the XOR-input phase at ss_hot and ss_cold, and so do the
true and complement inputs of the AOI22, so the limiters toggle and carry the
phase. The AOI22's own output does not: at 1.8 V its mean reads 27 deg high at
ss_hot and 35 deg high at ss_cold (scratch runs). At ss_cold the limiter
outputs take about 60 ps to swing, and the pass-gate copies rise in about
100 ps with a step near 0.5 V where the NMOS half stops conducting. True and
complement of each input then overlap for 8 to 10 % of the period, and while
both are low the gate is forced high. The signal limiter's duty cycle also
falls to 40 to 43 % at 0.5 V at the ss corners (46 % at tt), so the XOR's
pulses on one edge are narrower than on the other, and the error changes with
the envelope. In a scratch run at ss_cold with the lvt pass gates of the last
row below, the AOI22's output falls only to 0.70 and 0.95 V in its two low
pulses at 1.8 V (65 and 90 ps long), against 0.13 and 0.53 V at 0.5 V, and the
first filter node sits at 1.20 V against 0.80 V. On the schematic the
1.8 V readings lie 20.5 deg (ss_cold) and 22.0 deg (ss_hot) from the XOR-input
phase, just outside the 20 deg check, so no figure is printed. On the extracted
core the readings pass the check and the tracking error is 22.8 deg at ss_hot
and 13.7 deg at ss_cold. Six changes were tried in scratch runs (schematic,
XOR output mean against XOR-input phase at 0.5 and 1.8 V):

.. list-table::
   :header-rows: 1

   * - Change
     - tt (deg)
     - ss_hot (deg)
     - ss_cold (deg)
   * - none (adopted design)
     - -2.5, +0.9
     - +12.2, +26.4
     - +12.1, +34.8
   * - AOI22 pull-downs 8 um
     - not run
     - -17.0, +5.3
     - -18.2, +20.1
   * - pull-downs 8 um, limiter stage 3 in lvt devices
     - -20.6, -18.9
     - -9.7, +6.8
     - -4.9, +20.4
   * - as above, pass gates 6 and 12 um
     - -21.6, -19.8
     - not run
     - -8.2, +18.9
   * - AOI22 pull-downs 6 um
     - -12.3, -9.8
     - -1.6, +17.0
     - -4.3, +27.7
   * - AOI22 pull-downs in lvt devices, 4 um
     - -8.5, -5.7
     - +0.6, +16.7
     - -6.5, +20.3
   * - pass gates in lvt devices (NMOS 4 um, PMOS 8 um at 0.35 um)
     - -3.4, +0.4
     - +9.6, +26.1
     - +1.5, +32.3

Every sizing that pulls the ss corners in pushes tt and ff_cold low (-19 deg
at ff_cold with 8 um pull-downs and the lvt stage), because the balance between the series
stacks moves with the corner, and the lvt pass gates leave the 1.8 V error
where it was. None was adopted. The error grows with the envelope at both ss
corners while the XOR-input phase moves by only 7 deg, so the next step is to
find what else changes at the XOR between the two states, before the gate is
redrawn (for example with true and complement from a differential last
limiter stage).

Centring delay by load. A 20 fF MIM on the enable gate's output, meant to
move the XOR 10 deg up, moved it 13 deg at tt, 8 deg at ff_cold and 27 to
36 deg at ss_cold, and raised the replica's duty cycle to 56 % at tt and 67 to
69 % at ss_cold (scratch runs, schematic). It was not kept.

Tracking at tt and ff_cold. At tt the reference limiter's delay falls by
5.9 deg from the 0.5 V to the 1.8 V replica while the signal limiter's stays
within 0.2 deg, so the reference advances 4.3 deg against 2.3 deg for RFOUT
(scratch run). det_track reads a tracking error of 3.34 deg there (schematic).
At ff_cold the signal limiter's delay grows 4.8 deg with the envelope while
the reference limiter's falls 2.6 deg, and the XOR-input phase moves 4.3 deg
the wrong way (6.89 deg of error). The XOR slope in det_blocks is unchanged at
1.46.

The figures below are from ``signoff sim signoff/polar_pa.toml BENCH --corner C``,
one run each with no mismatch samples unless stated.

=======================================  ======  ======  =======  =======
Figure                                   tt      ss_hot  ss_cold  ff_cold
=======================================  ======  ======  =======  =======
det_track.xor_phase_deg (1.8 V, sch.)    83.3    104.2   109.8    57.4
det_track.xor_phase_0v5_deg (sch.)       85.1    96.8    103.0    61.7
det_track.track_err_deg (sch.)           3.34    none    none     6.89
det_track.xor_phase_deg (1.8 V, extr.)   77.1    94.7    100.3    53.2
det_track.xor_phase_0v5_deg (extr.)      79.1    89.3    94.2     57.7
det_track.track_err_deg (extr.)          2.21    22.76   13.67    6.41
det_start.startup_ns (extracted)         186     none    none     130
=======================================  ======  ======  =======  =======

On the extracted core the XOR sits 6 to 9 deg lower than on the schematic, so
the least margin to the 45 to 135 deg range is 8 deg, at ff_cold.

det_blocks at tt (schematic) prints a replica duty cycle of 51 % at every
envelope, a reference phase change of 5.1 deg, a limiter k of 1.41 deg V and
an XOR slope of 1.46.

With ten mismatch samples at tt on the extracted core
(``signoff sim signoff/polar_pa.toml det_track --corner tt``) the tracking
error is 0.89 to 2.22 deg in five samples and 11.5 to 12.6 deg in the other
five. The XOR-input phase is 75.4 to 79.0 deg at 1.8 V in every sample, and
the 1.8 V readings stay within 3 deg of it. In the five failing samples the
0.5 V reading lies 6.1 to 8.5 deg above the XOR-input phase (85.3 to 89.8 deg).
The detector is on from the operating point in det_track, and mismatch decides
at which rail the XOR output starts. In the failing samples the test pin
starts at 179 deg, against 9 deg in the passing ones, and it has not settled
when the 0.5 V reading is held at 130 ns. In sample 2 the filter node is
3.4 deg and the test pin 10.0 deg above the XOR-input phase at 130 ns, and
the filter node still falls by about 0.5 deg every 20 ns at the end of the
1.8 V state. In sample 1, which starts low, the test pin is 5.8 deg below the
XOR-input phase at 130 ns and the filter node is flat within 0.5 deg from
160 ns on. Both the filter node and, further behind it, the test pin settle
too slowly from the far rail.

A 2 pF hold capacitor in place of the 5 pF one made every sample worse (4.2 to
13.0 deg over ten samples at tt, det_track on the schematic in a scratch
copy), because the larger hold step lands in the held 0.5 V reading. It was
not kept.

polar_run on the extracted core reads an M1-gate-to-RFOUT phase of 169.4 deg
at tt and 150.2 deg at ss_hot, with test readings of 80.8 and 118.2 deg. The
post script compares the reading with the gate-to-RFOUT phase and withholds
pm_err_deg at both corners (-88.5 and -31.9 deg, tolerance 20 deg). The
five phase windows span 2.26 deg at tt and 3.76 deg at ss_hot, and the
settling time is 1.64 ns at both. On the high-pass load the gate-to-RFOUT
phase sits 3 to 30 deg from the XOR's fold at 180 deg, so a detector centred
near 90 deg cannot also read within 20 deg of it. The check was not changed.
At ss_hot the held reading also moved 1.50 deg against 0.5 deg.

Detector loops
~~~~~~~~~~~~~~

det_stability breaks every feedback loop of the detector by Tian's method. A
zero-volt source sits in series at the break and a zero current source feeds
the side that drives it. One copy of the circuit takes the voltage drive and a
second copy the current drive, both at the operating point that the closed
loop sets, and the pair gives the return ratio with the loading at the break
kept. Each loop has its own pair of copies on ideal supplies, so no drive
reaches another loop's reading. The sweep runs from 1 Hz to 100 GHz at
40 points a decade. The loops are:

- the self-bias loop of the signal limiter, in two copies of the whole macro
  with the RF input low (PA idle, M1 off), the tap on RFOUT with the load
  network and 50 ohm
- the self-bias loop of the reference limiter, in two further macro copies,
  on the replica with its upper switch on
- the hold buffer into the tester load (10 Mohm, 20 pF), with its input at
  0.41, 0.82 and 1.22 V
- the bootstrap path of the hold, where the T-switch's middle node follows
  TEST and couples through the open switch into the held node, with the probe
  between the buffer output and the filter's TEST port

The post script reads a margin only from a return ratio that starts as
negative feedback above 0 dB (within 45 deg of 0 deg at 1 Hz), and takes the
least margin over every downward 0 dB crossing. The hold path must stay below
0 dB everywhere. Where a loop cannot be read, phase_margin_deg is not printed
and the row has no figure.

We checked the method in two scratch decks (ngspice, schematic). On a loaded
two-pole loop (a 5 mS transconductor into 2 kohm and 100 fF, fed back through
4.3 kohm into 170 fF) the deck's expression gave the analytic return ratio
within 1e-12 from 1 MHz to 100 GHz, so the formula, its signs and the node it
reads are right. On the limiter alone on 50 ohm at tt, a 1 MH and 1 F break at
the same operating point read -5.69 dB at low frequency, the same as the probe.
So the probe reads its break truly, and the low reading is the circuit's.

Cause of the suspect reading. The four stages of the limiter share one header
(64 um PMOS, about 46 ohm at tt). The self-bias holds stage 1 at its trip
point, and stage 2 is sized to trip at that level, so at DC stages 2 and 3 rest
in their linear range as well. Their supply current then follows o1, and the
header turns it into a change of stage 1's source voltage. This closes a second
loop (o1, stages 2 to 4, header, o1) that the probe at the self-bias resistor
leaves closed. A probe between the header and stage 1's source, in a scratch
copy of the cell, reads this loop at +4.6 dB and 0 deg at tt and at -3.1 dB and
180 deg at ff_cold, with the self-bias loop closed. With it closed the
self-bias return ratio falls to 0.52 at tt and turns into positive feedback
(3.5 dB at -180 deg) at ff_cold and at ff_hot_1v62 (22.9 dB at -180 deg).
The circuit with the self-bias loop broken then has a pole in the right half
plane, and the phase at the 0 dB crossing is not a margin. The sign of the
header loop follows whichever stage rests nearest its trip point, which moves
with corner and supply.

The low margin at ff_cold is still real. A 100 fC current kick into the gate of
the limiter alone on 50 ohm rings at about 720 MHz at ff_cold, each
half-period 0.45 of the one before (a damping ratio of about 0.25). At tt the
overshoot is 12 %, and at ff_hot_1v62 there is none.

Fix. The bench now reads every loop in the macro and refuses a limiter margin
while the header loop is closed. The limiter needs its input stage on a header
of its own, a pfet_01v8 of l=0.15, w=48, nf=6 from VDD to a new node that
carries xp1's source, with its gate on the same enable. Stages 2 to 4 stay on
the 64 um header. The header loop through stage 2's source then reads below
-20 dB at every corner, and a kick overshoots by 3.4 % at most (ss_cold). In that version
stage 1's header drops 42 mV at tt against 10 mV for the other stages, so
stage 2 rests 165 mV above stage 1's level instead of at its trip point. Its
effect on the duty cycle and on k is not yet run. A 16 um header for stages
2 to 4, which would match the drops, rang at 1.3 GHz and gave 45 deg at tt.

The buffer meets its own targets at every corner. A DC sweep of the buffer as a
follower into the tester load (scratch deck, schematic) keeps its slope within
1 % of unity from 0.21 V to the top of the sweep (1.8 V) at ss_cold, with a
following error of 0.03 to 0.29 mV over 0.41 to 1.22 V. It draws 274 uA from
VDDH at tt, 210 uA at both ss corners and 364 uA at ff_cold. With ROUTE low,
TEST draws at most 0.75 nA (ss_hot) when forced anywhere from 0 to 1.8 V.

Figures of det_stability on the schematic, one run at each corner
(``signoff sim signoff/polar_pa.toml det_stability --corner C``). A limiter
margin marked none is refused by the post script. The limiter's low-frequency
return ratio is at 0 deg except at ff_cold, where it is at -180 deg.

=================================  ======  ======  =======  =======
Figure                             tt      ss_hot  ss_cold  ff_cold
=================================  ======  ======  =======  =======
limiter_signal_loop_gain_db        -5.7    16.8    23.1     3.5
pm_limiter_signal_deg              none    69.3    68.7     none
pm_limiter_reference_deg           none    81.4    82.1     none
pm_buffer_deg (least of 3 inputs)  76.7    76.2    80.9     76.6
buffer_loop_gain_db (least)        55.4    53.2    60.0     54.8
hold_loop_peak_db                  -150    -118    -90      -148
phase_margin_deg                   none    69.3    68.7     none
=================================  ======  ======  =======  =======

The same bench with the limiter's input stage on its own header, run as a
scratch deck from the signoff netlist with only the limiter replaced
(schematic), reads:

=================================  ======  ======  =======  =======
Figure                             tt      ss_hot  ss_cold  ff_cold
=================================  ======  ======  =======  =======
limiter self-bias loop gain (dB)   21.6    23.3    24.4     19.2
pm_limiter_signal_deg              75.0    70.4    68.7     81.0
pm_limiter_reference_deg           88.0    85.1    83.0     92.2
phase_margin_deg                   75.0    70.4    68.7     76.6
=================================  ======  ======  =======  =======

det_hold reads the droop over 1 ms on the schematic
(``signoff sim signoff/polar_pa.toml det_hold --corner C``):

=====================  =======  ======  =======  =======
Figure                 tt       ss_hot  ss_cold  ff_cold
=====================  =======  ======  =======  =======
droop_deg              0.0007   0.0099  0.0016   0.0003
hold_step_deg          0.07     1.26    0.58     -0.03
=====================  =======  ======  =======  =======

The crossings are in Corner crossings, section "Detector".

XOR at the slow corners
~~~~~~~~~~~~~~~~~~~~~~~

We tried a transmission-gate XOR in place of the AOI22, so that the output is
pulled up and down through the same kind of path. A selects, B is the data:
while A is high the output takes B's complement through one transmission gate,
and while A is low it takes B's true copy through the other. Both gates drive
the filter resistor directly. A skew between A's true and complement copies
only leaves the output between the two data levels for the skew time, and a
skew between B's two copies moves the reading by a fixed amount at each corner.

The attempts were run in scratch copies of the tree with only det_xor
replaced (schematic, one run each, no samples). Slope and offset come from a
copy of the det_blocks deck with the replica and the five single limiters
removed, which reads the first filter node against the phase at the XOR inputs
at 45, 90 and 135 deg. It gives the same slope as det_blocks to within 0.01.
The offset is the reading minus the XOR-input phase at 90 deg.

=====  =====================================================================
Name   XOR
=====  =====================================================================
AOI22  adopted design
TG1    true and complement of each input from matched inverter and pass gate
       (8 and 4 um), B's pair at 16 and 6 um, selector NMOS 4 um, PMOS 16 um
TG2    TG1 with the selector PMOS and B's PMOS at 24 um
TG3    TG2 with B's PMOS at 32 um and A's pair at 12 and 6 um
TG4    TG2 with a further inverter after each matched inverter and pass gate
       (16 and 6 um for A, 24 and 8 um for B)
TG5    inverters only: A's complement from one inverter and its true copy
       from a second (12 and 4 um), B's likewise (24 and 8 um)
TG6    TG5 with B's first inverter at 12 and 4 um, second at 32 and 10 um
TG7    TG5 with B's first inverter at 12 and 4 um, second at 40 and 12 um,
       selector PMOS 32 um
TG8    TG5 with B's pair split as in TG4
=====  =====================================================================

XOR slope and offset from the scratch deck (deg):

=====  =============  =============  =============  =============
Name   tt             ss_hot         ss_cold        ff_cold
=====  =============  =============  =============  =============
AOI22  1.45, +5.2     1.60, +21.0    1.75, +6.0     1.27, -0.3
TG1    1.20, -13.3    1.25, -12.6    1.37, -27.2    1.08, -13.2
TG2    1.19, -6.5     1.26, -4.1     1.40, -16.4    1.08, -9.8
TG3    1.17, +4.2     not run        1.35, -1.5     not run
TG4    1.31, +3.1     1.44, -0.7     1.53, -8.2     1.12, +1.6
TG5    1.18, -13.1    1.28, -20.7    1.23, -23.6    1.08, -12.1
TG6    1.26, +2.0     not run        1.26, -0.4     not run
TG7    1.25, +4.7     1.26, +0.6     1.23, +6.6     1.15, +3.5
TG8    1.22, +12.8    1.28, +31.8    1.38, +32.3    1.12, +3.7
=====  =============  =============  =============  =============

The TG7 row is from det_blocks itself
(``signoff sim signoff/polar_pa.toml det_blocks --corner C --schematic``),
which prints 1.45, +5.6 at tt and 1.60, +21.5 at ss_hot for the AOI22.

Tracking error of det_track on the schematic
(``signoff sim signoff/polar_pa.toml det_track --corner C --schematic --samples 0``).
Where no figure is printed, the reading lies more than 20 deg from the
XOR-input phase, and the offset at 1.8 V is given instead.

=====  =============  =============  =============  =============
Name   tt             ss_hot         ss_cold        ff_cold
=====  =============  =============  =============  =============
AOI22  3.34           none (+22.0)   none (+20.5)   6.89
TG1    3.97           2.05           none (-26.1)   6.67
TG2    3.60           5.54           none (-24.9)   6.71
TG3    3.75           8.11           4.56           6.55
TG5    4.38           none (-19.6)   none (-29.0)   7.19
TG6    4.37           8.09           3.04           7.28
TG7    4.34           5.34           1.81           7.37
=====  =============  =============  =============  =============

TG5 at ss_hot also read 20.8 deg low at 0.5 V.

TG7 is the only attempt that prints a figure at every corner. On the
extracted core (``signoff sim signoff/polar_pa.toml BENCH --corner C --samples 0``)
it reads:

=======================================  ======  ======  =======  =======
Figure                                   tt      ss_hot  ss_cold  ff_cold
=======================================  ======  ======  =======  =======
det_track.xor_phase_deg (1.8 V)          75.4    93.5    98.7     51.9
det_track.xor_phase_0v5_deg              77.8    90.0    94.0     57.1
det_track.reading_0v5_deg                79.9    92.1    87.2     55.3
det_track.reading_1v8_deg                77.2    99.5    90.0     49.4
det_track.phase_change_deg               1.56    3.29    1.83     0.92
det_track.track_err_deg                  4.24    4.08    1.02     6.90
det_start.startup_ns                     200.0   none    none     136.7
=======================================  ======  ======  =======  =======

Against the AOI22 (2.21, 22.8, 13.7 and 6.41 deg, 186 and 130 ns) TG7 brings
the ss corners in, but tracking at tt rises by 2.0 deg and start-up at tt and
ff_cold by 14 and 7 ns. At both ss corners det_start still finds the reading
moving 40 ns before the end of the run. TG7 was therefore not adopted.

The tt figure shows why. With TG7 the reading moves with the XOR-input phase
to within 0.3 deg at tt and 0.9 deg at ff_cold, but that phase falls by 2.4 deg at tt and
5.1 deg at ff_cold from 0.5 to 1.8 V while RFOUT advances by 1.6 and 0.9 deg.
A faithful XOR must then read about 4 deg of error at tt and 6 deg at ff_cold.
The AOI22's 2.21 deg at tt comes from its own envelope-dependent error
offsetting part of the channel error. Tracking at tt and ff_cold is therefore
set by the match of the two limiter channels, and no XOR alone will meet it.
At ss_cold the XOR-input phase moves 4.7 deg against 1.8 deg for RFOUT, so the
channel leaves about 3 deg there as well.

At ss_hot TG7's reading still moves 7.4 deg for 3.5 deg of XOR-input phase,
which the scratch deck's slope of 1.26 does not explain. The signal limiter's
duty cycle falls to 40 to 43 % at 0.5 V at the ss corners, so the XOR's
offset probably changes with the input duty cycle as well, but we did not run
that separately.

The offset moves with every skew between B's two copies. The matched
inverter and pass gate (TG1 to TG4, TG8) leave the pass-gate copy slow at the
ss corners, and the inverter-only split (TG5 to TG7) holds the offset within
7 deg at every corner only when B's second inverter is sized to catch up with
the first.

Planted bias fault on the drawn core
------------------------------------

Once every macro bench simulated the extracted core, the planted M2 bias fault, a patch
of the schematic alone, stopped the benches: the patched schematic no longer matched the
layout, the extracted nets kept Magic's names, and the decks' probe of node X failed.
That is a crash, not a catch. The fault is now one slip drawn in both views: the middle
node of the replica stack is merged with the divider tap (the rmid bar runs across
rep2's source). LVS matches, and on a patched copy pa_sweep at tt (extracted core) reads
M2's gate-source voltage at the current peak 1.98 V against 2.52 V, yet a phase spread of
only 3.57 deg. The high-pass load holds the phase with M2 near saturation too (the
conventional bench reads 5.69 deg at tt on the schematic). The fault is still caught in
the CI sign-off, but only at ss_hot, where a window of the patched sweep falls more than
3 dB below its expected output and pa_sweep withholds the spread.

Test read against the XOR inputs
--------------------------------

polar_run checked its held reading against the phase of RFOUT against M1's gate, as the
first detector compared those two. The second detector compares RFOUT with the replica,
and on the high-pass load that gate-to-RFOUT phase sits near 170 deg while the XOR works
near 80 deg, so a correct reading was refused (80.8 deg against 169.4 deg at tt). polar_run
now takes the phase between the XOR inputs from the bench, as det_track and det_start do,
with the same 20 deg tolerance. At tt on the extracted core the reading is 80.8 deg
against 80.6 deg, and pm_err_deg is 2.26 deg.

String parameter of the model in Icarus
---------------------------------------

The first driver of the real-number model passed its own string parameter on to the
model's ``TABLE``, and Icarus 13 stopped at elaboration with "Unable to bind variable".
It binds a ``parameter string`` only to a literal, whether the value comes from a
parameter, a localparam or a defparam. An untyped parameter would bind, but the
model's interface types it. The driver now takes the table's path as the macro
``MODEL_TABLE``, set on the iverilog command line.

Planted bias fault against the model
------------------------------------

The second entry of the M2 bias fault aims at ``model_spread``. On a patched copy
(``signoff sim ... model_check``, extracted core) the model's spread is 3.21 deg at tt
and 4.02 deg at ff_cold, against 2.29 and 2.03 deg without the fault, so it stays far
below 10 deg. The table only carries what the transistors do, and the high-pass load
holds the phase with M2 near saturation. At ss_hot the 1.8 V dwell lies 3.26 dB below
the expected output, so model_check writes no table and prints no figure, and the row
fails there. The 13 dwells of that run span 5.42 deg. We kept the fault as it is and
did not ease the gate.

Sidelobes of the first OFDM record
----------------------------------

The first OFDM record left the symbols' edges as they fell, and its own sidelobes read
-28.9 and -29.8 dBc in the adjacent channels before any model ran (Welch spectrum of the
ideal record). That would have hidden the PA's regrowth. The record is now band-limited
to the used subcarriers over its whole length, and the ideal record reads below
-116 dBc there.

Model plot against the wrong transistor run
-------------------------------------------

The first datasheet plot drew the model's curves against pa_sweep's phase at 1.8 V,
and the model then sat 1.3 to 1.5 deg below the transistors at every level. pa_sweep
runs with the detector off, while model_check, whose run the table comes from, holds
DET_EN high, and in the CI run of 2026-12-23 the output phase at 1.8 V lies 1.49 (tt),
1.38 (ss_hot), 1.18 (ss_cold) and 1.34 deg (ff_cold) lower with the detector on. The
shape against envelope is almost the same. The plot now compares the model with its own
transistor run (the table rows and the check points), and the datasheet names the
offset.

CI past 30 minutes on a slower machine
--------------------------------------

The same commit that ran ``.ci/run`` in 1644 s on 2026-12-23 took 2433 s on the next
session's machine (8 cores, a clean clone, an empty HOME): spec 1749 s and faults 549 s
of polar_pa's sign-off. Single runs were slower by about the same factor, for example
model_check at tt in 66 s alone, against 48 s the day before. Two things set the length:

- det_track's 40 samples take the first 1033 s.
- The four polar_run runs only start after them, and take 490 to 670 s. The sign-off
  orders its runs by the locked rows, so the project cannot reorder them.

The faults phase ends with fault_limiter_feedback. Its det_start runs take 250 to 300 s
on the patched copy, against 175 s without the fault.

Fix: every configuration now asks ngspice for KLU in place of Sparse 1.3 (``[spice]
options = "klu"``). It solves the same matrix. Each bench below was run once, alone, at
tt, with each solver:

.. list-table::
   :header-rows: 1

   * - Bench
     - Sparse 1.3 (s)
     - KLU (s)
     - Figures
   * - polar_run
     - 429
     - 349
     - the same, but test_hold_drift_deg 0.00049 against 0.00062
   * - det_track, no mismatch
     - 164
     - 128
     - the same
   * - det_start
     - 137
     - 109
     - the same
   * - model_check
     - 66
     - 49
     - the same
   * - core_sweep (pa_core)
     - 65
     - 52
     - the same

These runs were made with ``signoff sim ... --corner tt`` in scratch clones. No deck,
step or sample count was changed.

The whole ``.ci/run`` of 836649d on a clean clone then took 1527 s on the same machine:
spec 1077 s and faults 357 s of polar_pa, and 53 s for pa_core's spec. The gain under
the full load of 8 runs is larger than for single runs. Against the Sparse 1.3 run,
every post script printed the same figures to four digits or more but one. Sample 9 of
det_track at ss_hot now prints a tracking figure, 8.22 deg: its reading at 0.5 V moved
from 113.5 to 100.5 deg, back within 20 deg of the XOR-input phase. That detector is
marginal at ss_hot, as the open tracking row says. det_stability's hold_loop_peak_db at
ss_cold, far below 0 dB with either solver, moved from -90 to -153 dB.

Test-mode detector, third design
--------------------------------

The records of a whole CI run showed three causes of the open detector rows (design
review, findings T1 to T10 and R1 to R5): the two limiter channels saw different
waveforms from different sources, RFOUT's own harmonics moved the mean of its zero
crossings by up to 4.6 deg at 0.5 V, and at 1.62 V the AOI22 XOR lost its pulses and
the buffer slewed at 9 to 11 V/us. Every block of the detector was redesigned. Unless
stated, the figures below are from single runs of ``signoff sim`` on the macro with
the extracted core, without mismatch.

Ladder
~~~~~~

det_ladder has three res_high_po and MIM sections, about 1 kohm and 55 fF, 2 kohm and
27.5 fF, then 4 kohm and 4 fF plus the limiter's tap. The impedance doubles from one
section to the next, so the three poles stay near f0 instead of splitting. The 1 kohm
input loads RFOUT lightly (9.68 dBm at ss_hot against 9.77 dBm before) and makes
RFOUT's 25 ohm and the replica's switches look alike. Applied to the RFOUT records of a
pa_sweep run of each corner made before the ladder was added, the ladder's response at
the first five harmonics (taken from a macro run) leaves a movement of the mean zero crossing of -0.04 (tt),
-0.36 (ss_hot), -0.37 (ss_cold) and +0.24 deg (ff_cold) from 0.5 to 1.8 V, against
1.63, 3.57, 3.38 and 1.72 deg without it. Its gain at f0 is 0.16 to 0.29, so at ss_hot
the limiter sees about 0.044 V at the 0.5 V envelope, well under the 0.1 V we planned.

The first ladder (1, 2 and 2.7 kohm, 65, 32 and 8 fF, a 40 fF tap) gave the limiter
only 0.11 of RFOUT, because the limiter's input loaded its last node more than
estimated. The tap was cut to 24 fF and the last MIM to 4 fF.

Limiter
~~~~~~~

A DC-coupled chain behind the ladder carried the trip-point offsets of its stages to
the output. A 7-stage chain of low-threshold inverters gave 55 to 66 % duty cycle in
the macro and 22 to 95 % at the slow corners in a block bench, and its phase moved 23
to 42 deg with amplitude. The second design's limiter behind the ladder read 47 to 91
deg over the amplitude range with a 34 to 48 % duty cycle. A 5-stage DC-coupled
chain gave 61 to 65 % duty cycle and 36 deg. Other variants (a 4.3 or 50 kohm
feedback resistor, two more stages, a doubled first stage, a wider PMOS) were worse or
erratic at the ss corners.

The adopted limiter has a 24 fF tap into a small self-biased low-threshold input
stage, and stages 2, 3, 4 and 6 are each AC-coupled and biased at their own trip point
through about 10 kohm, so no stage passes its offset on. The low resistance keeps every
stage wideband. Driven through the ladder from a 25 ohm sine of 0.25 to 1.4 V, its
phase spans 7.5, 3.4, 5.4 and 6.8 deg (tt, ss_hot, ss_cold, ff_cold) and its duty cycle
stays within 49.0 to 52.8 %.

With the limiters on, the macro's operating point does not converge at ff_cold:
gmin and source stepping fail, and the transient fallback ran for over 20 CPU minutes.
The limiter alone converges there. Its outputs sit at mid-rail at DC, and so do the
comparator's inputs and state nodes. Every transient bench therefore finds its
operating point with the detector off and raises det_en by an edge, as the sequencer
does. det_stability needs the limiters on at its operating point and converges at all
four corners.

Replica
~~~~~~~

The replica now drives its ladder directly from 64 um PMOS and 32 um NMOS pull-up and
32 um pull-down switches, with no series resistor, so its output impedance is small
against the ladder's 1 kohm. Four taper inverters between the enable gate and the
phase split were needed: without them, at ss_hot the gate swung only 0 to 1.16 V, the
pull-up's NMOS half never turned off, and the duty cycle was 65 to 82 %. The taper also
moves the operating phase from about 70 to about 155 deg at tt. The NMOS half of the
pull-up is a low-threshold device, so more of the rising edge at 1.8 V stays with it.

The replica's phase against drv still moves with VENV: +0.18 (tt), -1.56 (ss_hot),
+1.49 (ss_cold) and -0.24 deg (ff_cold) from 0.5 to 1.8 V in a block bench, against
0.3 deg planned. The low envelope is carried by the pull-up's NMOS half and the high
one by its PMOS half, and the two turn on at instants that move apart with temperature
in opposite directions at the two ss corners, so no fixed skew cancels both. Tried and
not kept (block bench):

- a 3 and 6 um pass gate in the phase split: the NMOS half turned on about 30 ps ahead
  of the PMOS, 11 to 14 deg;
- drivers slowed for a 50 % duty cycle: 1.6 deg;
- a NOR-gated common final stage: too weak at the ss corners (0.02 of VENV);
- the split fed straight from drv, inverted: duty cycle 13 to 28 % at ss_hot, since
  drv swings only 0.1 to 1.55 V there with 150 ps edges;
- an NMOS pull-up gate one stage ahead of the PMOS, with or without a cross-coupled
  pair: -25 to +126 deg over the sizings tried, 7 to 41 % duty cycle at 0.5 V;
- four against three stages, cross-coupled: 0.01 deg at tt but 3.0 deg at both ss
  corners and an operating phase near 280 deg;
- an inverter in place of the pass gate: 0 deg at tt, -9.5 deg at ss_hot;
- an AC-coupled, self-biased first gate: not settled 9 ns after det_en.

A series resistor after the switches was not tried, because a linear filter there
shifts both envelope states alike and cannot remove the change.

The operating phase (the reference's lag behind the signal at the comparator) is 153
to 154 deg at tt, 197 to 203 at ss_hot, 213 at ss_cold and 110 to 112 deg at ff_cold.
RFOUT lags drv by about 57 (tt), 89 (ss_hot), 84 (ss_cold) and 35 deg (ff_cold), and
the replica's eight stages lag by 149 to 298 deg, so the span is about 100 deg. A
replica fed from the final driver's output would track it better, but M1's Miller
charge moves that node with VENV, which is part of the phase being read.

Comparator
~~~~~~~~~~

A full-swing XOR at the carrier has about 100 ps for each pulse near 90 deg, two to
three gate delays at ss_hot, which is where the AOI22 and eight transmission-gate XORs
failed. We chose a paired-edge comparator working near 180 deg instead, because its
outputs are high and low for about half a carrier period each. A current-mode XOR was
not tried, since the limiters give single-ended rail-to-rail edges.

det_xor has two halves with one state node each. In the rising half an edge of a
pulls the node one way and the next edge of b pulls it back; the falling half does the
same on the falling edges. Every edge forces its node, so there is no divider and no
start state that outlives the first period, and the pairing does not depend on when
det_en rises (det_blocks, four comparators released a quarter period apart, read within
0.05 to 0.24 deg of each other). The law is V(TEST) = VDD x theta / 360, theta being
the lag of the reference behind the signal from 0 to 360 deg, so the reading in degrees
is V(TEST) x 360 / VDD. rfmeas, the model and the datasheet use this law, and a lead of
RFOUT raises the reading.

The first cut drove each state node from fixed-width NAND edge pulses of about 70 ps.
It held a slope of 1.02 to 1.12 at tt and ss_hot but failed at ss_cold (slope 1.27 to
1.30, offset change up to 12 deg), and its operating point hung at ff_cold with the
inputs at mid-rail. Fixed windows could not serve every corner: a three-inverter
window ran from 74 ps (ff_cold) to 146 ps (ss_cold), longer than the 142 ps gap at 125
deg, and a one- or two-stage window did not flip the node at the slow corners.
Cross-coupled latches took about 100 ps to regenerate at ss_cold. Low-threshold NMOS
in the old pulse path left the state nodes unflipped at ss_cold.

The adopted comparator is self-timed. Each pull is a two-device stack that the input
edge opens and that a flag from the state node's own inverter closes once the node has
flipped, so the pull lasts as long as the flip needs at each corner. The rising half is
pulled low by a through an NMOS and high by b through a PMOS, and the falling half the
other way round, so the one-stage skew and the NMOS against PMOS difference cancel in
the sum of the halves. Weak pull-ups in place of keepers give one DC state with the
limiters off. The rising output has five inversions and the falling one four, so the
halves ripple at f0 in opposite phase. det_filter sums the halves through two 2 kohm
res_high_po into 4 pF, then about 630 ohm into 2 pF, then the T-switch into the 5 pF
hold capacitor.

In det_blocks the comparator's local slope is 0.85 to 1.07 at tt, ss_cold and
ff_cold, but 0.63 about 150 deg at ss_hot, where the reading is still settling through
the first dwell. Its offset against its input phase moves 0.65 (tt), 0.72 (ss_hot),
7.99 (ss_cold) and 1.19 deg (ff_cold) between the envelope states in the macro. At
ss_cold the limiters' duty cycle moves from 45.5 to 49.5 % between the states, and the
comparator still reads some property of the edges that we have not isolated. From 0 V
the hold node is 2.3 to 3.4 deg short of final 80 ns after the inputs start (scratch
bench of four channels at 180 deg), so the filter sets the start-up.

Buffer
~~~~~~

det_buffer is a folded cascode with a class-AB output. The thick-oxide PMOS pair
(bodies on their sources, 20 uA a side, 25 kohm between the sources to lower its
transconductance) folds into 40 uA NMOS sinks and a cascoded PMOS mirror. A floating
NMOS and PMOS pair holds the two output gates apart, and two diode stacks at 10 uA set
the output's quiescent current at about 12 times that. A wide NMOS copy of the floating
pair in the diode branch makes both branches see the same drain voltages. The 0.27 pF
compensation capacitors (with 1.6 kohm) go to the cascode sources, not to the output
gates, which puts the second pole above the output stage's gm/CL and leaves no slow
pole-zero tail. The bias comes from a 115 kohm res_high_po into an NMOS diode (17 to
22 uA over the corners). ROUTE goes through a level shifter with no static current;
with ROUTE low every source is off and both output gates are clamped, so TEST floats.

Attempts not kept:

- Miller capacitors on the output gates: 66 to 69 deg at 7 to 12 MHz, and 26 mV left at
  120 ns at ss_hot, set by the output pole with about 100 uA at the ss corners.
- No copy of the floating pair in the diode branch: -3.06 mV of offset, since the two
  cascode drains sat about 1.2 V apart. A full NMOS and PMOS copy: +0.5 to +1.0 mV.
- The output PMOS at L = 1 um: the copy flipped state, -3 to -4.75 mV and 61 to 63 deg.
- A slightly positive offset (+0.2 to +0.5 mV) latched the held node at 2.17 V through
  the T-switch in det_stability at ff_cold. The offset is now 0.02 to 0.32 mV negative.
- 0.29 pF compensation: 75.8 deg, but the settling at ss_hot stretched to 102 ns.

Benches of the third design
~~~~~~~~~~~~~~~~~~~~~~~~~~~

det_blocks runs the macro with the detector on for 40 ns, the envelope at 0.5 V and
then 1.8 V, so both channels see the corner's own RFOUT and replica, harmonics and all.
It prints each channel's phase change, their difference, the limiters' duty cycles,
the operating phase and the macro comparator's offset against its input phase in both
states. Beside the macro, two channels driven from 25 ohm sines give the comparator's
local slope from steps of 6 deg about 150, 180 and 210 deg, and four comparators,
whose limiters are enabled a quarter period apart, give the pairing spread. det_step
steps det_buffer from 0 to 1.2 V and back to 0.4 V into the tester load.

det_track now finds its operating point with the detector off, raises det_en and ROUTE
at 5 ns, and holds the first reading at 325 ns, after the sequencer's least settle time.
The envelope steps to 1.8 V at 345 ns and the second reading is held at 405 ns; at tt
the reading settled within 35 ns of the step. Its post script reads the run log and
withholds the tracking figure if ngspice fell back to a transient operating point. A
det_track run at tt took 154 s with a 10 ps step limit against 259 s with 5 ps, and the
tracking figure moved by 0.08 deg; we kept 5 ps, since the row judges fractions of a
degree. det_start runs 350 ns, so a start of up to about 290 ns prints its time.

Where the third design stands
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

From the CI run of 80c53d1 on a clean clone (extracted core):

====================================  =======  =======  =======  =======
Figure                                tt       ss_hot   ss_cold  ff_cold
====================================  =======  =======  =======  =======
det_blocks.channel_diff_deg           0.92     2.56     2.05     2.55
det_blocks.xor_phase_deg              154.0    203.0    212.7    110.0
det_blocks.limiter_duty_pct           53.5     47.4     45.5     53.3
det_blocks.xor_slope                  0.85     0.63     0.88     0.89
det_blocks.xor_offset_change_deg      0.65     0.72     7.99     1.19
det_blocks.pairing_spread_deg         0.05     0.04     0.24     0.03
det_step.step_settle_deg              0.003    0.061    0.026    0.000
det_step.slew_vus                     44.4     39.0     39.1     50.6
det_stability.phase_margin_deg        75.8     74.4     75.4     75.5
det_hold.droop_deg                    0.0002   0.025    0.0005   0.004
det_start.startup_ns                  112      259      none     81
det_track.track_err_deg, worst        3.03     7.11     none     4.53
polar_run.pm_err_deg                  2.16     3.64     none     1.99
====================================  =======  =======  =======  =======

det_track printed all 10 samples at tt and ff_cold, 7 at ss_hot and none at ss_cold.
The buffer, the hold and the pairing are done. Tracking at tt is within 3 deg in 9 of
10 samples, and start-up is met at tt and ff_cold. Three things hold the rest open:

- The channels differ by 0.9 to 2.6 deg between the envelope states. About 0.2 to 1.6
  deg is the replica's own phase moving with VENV; the rest is the limiter's amplitude
  effect, which differs between a near-sine from RFOUT and a filtered square from the
  replica, up to 2.8 deg at ff_cold.
- The comparator's offset moves with the shape of its input edges, 8 deg at ss_cold,
  where the limiters' duty cycle moves from 45.5 to 49.5 % between the states. Under
  mismatch at ss_cold its readings lie 24 to 210 deg from its input phase.
- The operating phase spans 110 (ff_cold) to 213 deg (ss_cold), and 110 deg lies below
  the comparator's working range.

These are the three recorded attempts of this design (first cut, replica rework,
self-timed comparator); the rows stay in ``signoff/pending`` with their figures.

CI time of the third design
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The ``.ci/run`` of 80c53d1 on a clean clone took 3466 s on 8 cores, against 1527 s for
the second design: 2310 s for the macro's rows and 1029 s for its faults. The third
detector has more devices in every channel (seven limiter stages, a self-timed
comparator with dummy halves, a folded-cascode buffer), and det_track now runs 420 ns
against 330 ns, so a det_track run at tt took 259 s against 128 s. Its 40 samples are
about 10,000 CPU seconds. The limiter fault's det_start at ss_cold ran longest in the
faults phase. A 10 ps step limit would save about 40 % of det_track at a cost of about
0.1 deg in the tracking figure; it was not adopted, and CI stays past the 30 minutes
aimed at.
