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
- licon.15 (npc round a poly licon, 0.1 um): the npc over each gate bus stopped at
  the bus ends, and the centred licon arrays left 0.06 um (decap rows) and 0.09 um
  (driver pfet) at the end cuts. The npc is now drawn 0.1 um round the licon area of
  every bus. The kit's KLayout deck here has no licon.15, so
  ``tests/test_layout_rules.py`` checks it on the drawn core, and finds the four short
  ends again with the planted patch ``tests/faults/npc_enclosure.patch``. npc is not
  extracted: the extracted netlist of the core is the same before and after.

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

Test-mode detector, earlier designs
-----------------------------------

Each superseded design is kept here as its causes and fixes. The figures are from the
runs named in the CI records of the time.

First cut. Limiters fed from RFOUT and from M1's gate, an AOI22 XOR near 90 deg. It read
29.4 to 35.7 deg of tracking error at tt over ten mismatch samples.

- The signal limiter's delay moved about 8 deg between a 0.30 and a 1.1 V output, while
  the reference limiter always saw a full swing. Fix: a replica of the drive whose
  amplitude follows VENV, so both channels see alike.
- The XOR lost pulses narrower than 70 to 90 ps and read with a slope of 1.5 to 2.5.
- At ss_cold the self-biased input stage sat near threshold (Vtn plus the magnitude of
  Vtp about 1.66 V against 1.62 V). Fix: low-threshold devices in the input stage.

Second design. Replica from the predriver output through a half bridge from VENV,
self-biased limiters with a 4.3 kohm feedback resistor and a 90 fF tap, an AOI22 XOR, a
T-switch hold, a two-stage buffer on VDDH.

- The high-pass match put RFOUT about a quarter period ahead, so the XOR sat near its
  fold (117 to 161 deg). Removing the replica's centring inverters brought it to 57 to
  110 deg over the corners.
- The AOI22 read 20 to 35 deg high at the ss corners, where the limiter outputs took
  60 ps to swing and true and complement overlapped. Six sizings and eight
  transmission-gate XORs moved the error between corners but never removed it (best:
  1.81 to 7.37 deg of tracking). The cause was found later in the channels, not the XOR.
- With the detector on from the operating point, mismatch chose the XOR's start rail,
  and in half the samples the test pin had not settled 130 ns later. Fix: every
  transient bench raises det_en by an edge after an operating point with the detector off.
- The limiter's shared header closed a second loop through stages 2 to 4, which the
  self-bias probe left closed (10 deg read at ff_cold). Fix: the input stage on a header
  of its own. det_stability breaks every loop by Tian's method with a probe pair in
  series (a zero-volt source and a zero current source), one copy of the circuit for
  each drive, and reads a margin only from a return ratio that starts as negative
  feedback above 0 dB. On a two-pole test loop it gave the analytic return ratio within
  1e-12.
- polar_run first checked its reading against the gate-to-RFOUT phase, which the
  replica detector does not read. Fix: every bench checks the reading against the phase
  between the comparator's inputs, within 20 deg.

Third design. Matched RC ladders in front of both limiters, AC-coupled inverter
limiters of seven stages, a replica of eight gates driving the ladder directly, a
self-timed paired-edge comparator near 180 deg (law V(TEST) x 360 / VDD), a class-AB
folded-cascode buffer. Its buffer, hold, pairing and stability rows were met and stay.

- RFOUT's own harmonics (-12 to -18 dBc at 0.5 V at the ss corners) moved the mean of
  its zero crossings 2.2 to 4.6 deg against the fundamental. Fix: det_ladder, three
  res_high_po and MIM sections of doubling impedance, which leaves -0.04 to -0.37 deg.
- A DC-coupled inverter chain carried its stages' trip-point offsets to the output (22
  to 95 % duty cycle at the slow corners). Fix: every few stages AC-coupled and biased at
  their own trip point.
- The AOI22 and eight other XORs lost pulses at the carrier. Fix: a paired-edge
  comparator whose pulls are opened by the input edge and closed once the state node
  has flipped, so no fixed pulse width has to serve every corner.
- The buffer slewed at 9 V/us into 20 pF. Fix: a class-AB output (39 to 51 V/us).
- With the limiters on at DC, the operating point failed at ff_cold.

It stayed open on three causes that later scratch runs measured (design review,
fourth round): the inverter limiter's phase against amplitude has a hump, so two
channels 2 dB apart differed by 3.3 to 4.1 deg; it never limited at the ss corners, so
the comparator compared sines of changing amplitude (8 deg of offset change at ss_cold);
the replica's two pull-up halves switched at thresholds that move with VENV (+1.63 deg
at ss_cold), and its eight gates spread the operating phase from 110 to 213 deg. The CI
run of 80c53d1 read 0.05 to 7.11 deg of tracking and took 3466 s.
Test-mode detector, fourth design
---------------------------------

The fourth design replaces the limiter, keeps the third design's replica, ladder,
comparator, filter, hold and buffer, and puts a pad in front of the RFOUT ladder. Unless
stated, the figures below are single runs of ``signoff sim`` on the macro with the
extracted core and without mismatch, and the block figures come from scratch benches of
25 ohm sines through the pad, the ladder and the limiter into a comparator input, at 14
to 20 amplitudes.

Limiter
~~~~~~~

det_limiter is a chain of six identical current-mode stages. Each has a low-threshold
NMOS pair (4/0.15 um), 2.4 kohm res_high_po loads and a 0.29 mA tail mirrored from one
res_high_po reference, so every stage has the same load and bias at every amplitude.
The ladder's node drives one gate through 18 fF and the other gate sees an equal MIM to
ground, with 18 fF shunt MIMs on both, so there is no systematic offset and the first
stage is not yet limiting at 0.6 V. The chain is AC-coupled after stages 2 and 4, so no
pair offset is amplified by more than two stages of DC gain. One side of the last stage
is AC-coupled into a self-biased low-threshold inverter, whose loop det_stability reads
through the same probe pair as before, and two inverters drive the comparator.

- First attempt: 3.4 kohm loads at 0.19 mA. It limited from 20 mV at every corner (0.96
  to 0.99 of a square) with 47.5 to 52.4 % duty cycle, but its slope was 0.70 (ss_hot)
  and 0.62 deg/dB (ss_cold), because each stage's lag falls by a few degrees from linear
  to limiting and a stage gave only about 8 dB. Recovery from a 0.7 V step at the ladder
  input took 9.5 ns at ss_hot.
- Second attempt (adopted): wider-band stages at the same swing (2.4 kohm, 0.29 mA) and
  shorter coupling and input time constants. Slope 0.22, 0.47, 0.40 and -0.09 deg/dB
  and a 2 dB change difference of 0.19, 0.31, 0.23 and 0.38 deg (tt, ss_hot, ss_cold,
  ff_cold), 1.46 to 2.65 mA a limiter. More stages made the slope worse (seven and eight
  stages were tried), and shorter couplings, whose lead fades as the input squares up,
  over-correct at ff_cold, where R and C are low. Recovery from the 0.7 V step is 3.4 ns
  at tt and 6.6 ns at ss_hot, past 5 ns, and at ff_cold the phase is not monotonic (a
  2.3 deg rise to about 50 mV, then 3.5 deg down to 0.56 V). Under mismatch (three seeds)
  the duty cycle at ss_cold spans 45.7 to 49.5 %.

The 20-dwell characterisation bench was a scratch bench and is not part of the project.
det_blocks measures the same curve in the macro's own run (see Benches below).

Replica
~~~~~~~

Two replicas timed by 1.8 V gates alone were built and are not adopted. Both steer a
current that follows VENV through an NMOS pair into 1.03 kohm res_high_po loads, behind
cascodes that cut off at VENV = 0, with dummies from the opposite phase for the gate
charge, and an attenuating pad (2.08 kohm series, 2.02 kohm shunt) in front of the RFOUT
ladder. Their feedthrough at VENV = 0 was 0.25 to 0.6 %, as planned.

- First attempt: the tail current mirrored twice from a loop that holds 0.19 VENV across
  3.6 kohm, three gates from the predriver output. The phase moved +1.37, +2.52, +0.40
  and +2.83 deg between the states (tt, ss_hot, ss_cold, ff_cold), the amplitude ratio was
  2.8 to 3.8 because the mirrors compress as the tail node moves, the operating phase was
  218 to 250 deg, and at ss the 0.5 V state had not settled 15 ns after the enable.
- Second attempt: the loop's own device is the tail, two gates from the predriver
  output, and the ladder's first resistor replaced by the source's own 1 kohm. The
  operating phase came to 176 to 197 deg and the feedthrough at ss to 0.25 %, but the
  phase moved -7.0 deg at ss_hot and -2.8 deg at ss_cold, because the two-gate split does
  not finish its swings at 1.62 V and the tail recovers from each crossing at a rate set
  by its current. The amplifier's offset of a few mV against a 68 mV sense level set
  either the ratio (up to 4.25) or the feedthrough (up to 2.5 % at ff_cold), and without
  the ladder's first resistor the harmonics moved the mean crossing 0.66 (ss_cold) and
  1.49 deg (ff_cold).

The third design's replica stays, with a 15 ohm pad (res_high_po, w=40, l=0.5) that
brings RFOUT's 25 ohm up to the replica's switches. Its own phase still moves with VENV,
so the replica rows stay open (see the table below).

Operating phase and the pad
~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the new limiters and the third design's replica, the comparator's reading follows its
input phase's change within 0.2 deg at every corner, but at ss_cold it reads about 23 deg
below that phase, and the benches withhold a reading more than 20 deg off. The offset grows
with the operating phase, which the replica's eight gates put at 212 deg there. Three
ways to bring it down were run (det_track, no mismatch):

- A 15 ohm pad, which matches RFOUT's 25 ohm to the replica's switches: operating phase
  153 (tt), 201 (ss_hot), 212 (ss_cold) and 110 deg (ff_cold), tracking 0.43, 0.83 and
  1.25 deg, and no figure at ss_cold.
- Two of the replica's four taper inverters removed: 108, 126 to 135, 146 and 75 deg, and
  0.25 (tt), 0.24 (ss_cold) and 0.03 deg (ff_cold), but at ss_hot the weaker drive lets the
  replica's phase move with VENV, so the comparator's input phase moved 9.1 deg for 3.5 deg
  of RFOUT (3.80 deg of error). Not kept.
- A 0.7 kohm pad (adopted), which delays the signal ladder by more at the slow corners,
  where R and C are high: 142, 183 to 189, 199 to 200 and 99 deg, tracking 0.31 (tt),
  1.28 (ss_hot), 1.17 (ss_cold) and 0.56 deg (ff_cold), with the ss_cold reading 15 deg
  below its input phase.

The pad therefore no longer makes the two ladders alike, as the plan had it. The
operating_phase row stays open at tt and ff_cold. The real fix is a replica timed by fewer
gates, which the two attempts above did not reach.

Benches of the fourth design
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

det_blocks gains three parts beside the macro, each on a supply of its own so its
carrier-rate current does not reach the macro's comparator:

- a second replica with VENV at 0 V and its own ladder, clocked through a unity copy of the
  macro's predriver output (wiring it to that node moved the macro's operating phase by
  0.8 deg at tt), for the feedthrough row
- four pad, ladder and limiter channels from 25 ohm sines, paired into two comparators,
  each stepping 4.4 dB every 13 carrier periods and offset from the next by 1.1 dB, so
  together they cover 0.055 to 1.7 V at the pad input in 1.1 dB steps. A dwell settles
  for 8 periods and its last 5 are measured. The post script interpolates the phase in dB
  of the pad-input amplitude at the corner's own RFOUT levels, taken from the macro in
  the same run, and refuses a point outside the sweep.
- the comparator's phase steps now dwell 15.5 ns first and 5 ns after, read over 8
  periods, because the new limiters settle for up to about 7 ns after their enable.

det_track steps at 10 ps and prints each limiter's duty cycle at both states. One run of
the fourth design at tt took 214 s against 186 s for the third design's limiter, both
beside other runs on this machine, before the stage count was fixed.

The limiter fault is now a slip in the new limiter: its bias reference resistor drawn at
l=31 for l=13, so every tail carries too little current. It is aimed at the limiter_floor
row of det_blocks; in the limiter's bench at ss_hot its output at 20 mV falls to 0.80 of a
square.

Tracking off the locked corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The tracking row binds at every crossing of supply and temperature, not only at the four
locked corners. With fast devices at 1.62 V and 85 C (resistors and capacitors low, VDDH
3.0 V) the fourth design reads 0.64 to 3.32 deg over the ten mismatch samples
(det_track, scratch run of 29b7124 on the extracted core; sample 1 misses). The output phase
moves 4.7 to 5.3 deg there, more than at any locked corner.

Cause, from a scratch short bench (the macro with the extracted core, 22 ns at VENV 0.5
and 1.8 V, phases of the nodes' fundamentals, no mismatch): the replica lagged the
predriver output by 1.21 deg more at 1.8 V, while the predriver output itself moved less
than 0.1 deg; and the signal limiter, behind the 0.7 kohm pad and so 3 dB below the
reference limiter, moved 1.41 deg against the reference limiter's 0.56 deg. Both pushed
the reading the same way. The replica's change follows VENV standing above VDD: at the
1.98 V corners of ``make crossings`` replica_phase was 0.12 to 0.40 deg, at the 1.62 V
ones 1.08 to 2.42 deg.

Attempts on the replica, each on the same short bench at tt, ss_hot, ss_cold, ff_cold and
fast devices at 1.62 V and 85 C (its change of phase from 0.5 to 1.8 V; the kept replica
gives +0.08, -2.20, +1.66, -0.39 and -1.21 deg):

- The pull-up's gate driver supplied from VENV, so that its off level follows the
  envelope: -0.84, -5.11, -0.52, -0.55 and -3.34 deg. At 0.5 V the driver is too weak.
- An NMOS-only bridge from a divided VENV, three sizings: gate-charge spikes on the
  output, a slow pull-up tail near the top, the reference tap only 10 to 14 mV at ss, and
  changes up to -4.1 deg.
- The kept bridge on a copy of VENV behind a series resistor and a decoupling capacitor:
  the amplitudes matched, but the bridge's current is not linear in its supply, so the
  ratio between the states became 4.4 to 5.4 against 3.6.
- The PMOS pull-up as pfet_01v8_hvt: -3.28 (ss_hot) and -2.60 deg (fast, 85 C).
- The PMOS pull-up as pfet_01v8_lvt, l=0.35, w=128: about -18 deg at tt.
- The PMOS pull-up at w=112: -8.2 (ss_hot) and -6.8 deg (fast, 85 C).

None is adopted; the replica stays as it was.

Attempts on the channel match, none adopted:

- det_pad moved behind the signal limiter as a 1.3 kohm res_high_po (w=1, l=3) between
  it and the comparator, both ladders driven straight from their taps. The limiter's
  output is full swing, so the delay the resistor adds does not follow the RFOUT level.
  On the short bench the two limiter inputs at 0.5 V came within 10 % (64/63, 36/38,
  45/43, 103/94 and 84/88 mV in the order above), the difference of the two limiters'
  changes went from -0.08, +0.60, -0.05, -0.63 and +0.85 deg to -0.10, -0.17, +0.05,
  -0.79 and -0.64 deg, and the detector-input error at fast devices, 1.62 V, 85 C fell
  from 1.93 to 0.44 deg. det_track there read 0.13 to 1.56 deg over the ten samples. But
  in a scratch sign-off run at ss_cold the comparator read 13 to 21 deg below its input
  phase, and sample 8's reading lay 21.03 deg below, past the 20 deg that det_track
  allows, so the tracking row lost that sample (met at all ten with the pad in front of
  the ladder). The resistor into the comparator's input chain (about 40 fF) slows the
  signal's edges most where resistors and capacitors are high.
- The same resistor at l=4 (about 1.7 kohm), ss_cold sample 8 and the worst samples
  elsewhere rerun alone: the operating phase at ss_cold fell to 194 to 195 deg, but
  sample 8 read 26 deg below its input phase, and ss_cold samples 5 and 7 rose from 0.98
  and 1.78 to 1.79 and 2.20 deg.
- Two inverters in place of the resistor, the second a copy of the limiter's output stage,
  so that both comparator inputs see the same driver and edges: they delay the signal by
  60 to 70 deg more, the operating phase falls to 99 (tt), 117 (ss_hot), 132 to 137
  (ss_cold) and 69 to 71 deg (ff_cold), and ss_cold samples 7 and 8 read 3.49 and 3.20
  deg.

With the first of these, det_track with ten mismatch samples ran once at every crossing
of 1.62 and 1.98 V with -20 and 85 C that no locked corner holds, the resistors and
capacitors as at the device corner's locked corner and VDDH 3.0 V at 1.62 V, 3.6 V at
1.98 V (scratch runs of ``signoff sim ... det_track --corner C --at temp=T --at vdd=V
--at vddh=H``, extracted core, tracking error over the ten samples):

========  ==============  ==============  ==============  ==============
Devices   1.62 V, -20 C   1.62 V, 85 C    1.98 V, -20 C   1.98 V, 85 C
========  ==============  ==============  ==============  ==============
tt        0.82-3.15 deg   0.12-1.17 deg   0.05-0.87 deg   0.43-1.69 deg
ss        ss_cold         ss_hot          0.02-1.57 deg   0.02-1.04 deg
ff        2.19-5.06 deg   0.13-1.56 deg   ff_cold         0.69-2.16 deg
========  ==============  ==============  ==============  ==============

Both crossings at 1.62 V and -20 C missed. At fast devices without mismatch (the short
bench, 40 ns a state) the replica moves +2.40 deg and the output +2.76 deg, and the signal
limiter moves -2.12 deg against the reference limiter's -1.29 deg at nearly equal inputs
(99 and 92 mV), because the limiter's curve is steep there and RFOUT steps 3.72x against
the replica's 3.58x; a second det_pad behind the reference limiter changed that by 0.03
deg, so the resistor's load is not the cause. With the pad in front of the ladder the
signal limiter moves -1.75 deg there and the detector-input error is 2.98 deg, against
3.37 deg with the pad moved: the channel mismatch of the landed design cancels part of the
replica's change. At typical devices (sample 6) the replica moves +0.85 deg and the two
limiters 2.11 and 2.24 deg.

The landed design keeps det_pad in front of the RFOUT ladder. On its netlists, which
29b7124 and every commit since carry, det_track with ten mismatch samples has now run
once at all eight of those crossings, in the same scratch runs on the extracted core; the
table of their figures is in the corner crossings note ("Detector tracking at the supply
and temperature crossings"). Only the two fast crossings at 1.62 V miss: 1.63 to 4.75 deg
at -20 C and 0.64 to 3.32 deg at 85 C. They are the rows detector_tracking_ff_cold_1v62
and detector_tracking_ff_hot and stand in ``signoff/pending``. The six that meet are not
rows, to keep CI time; the margin is smallest with fast devices at 1.98 V and 85 C (0.16
deg) and typical devices at 1.98 V and 85 C (0.50 deg).

Four more replicas were screened on a scratch replica-only bench, not part of the
project: the replica and its ladder behind the macro's predriver, with the extracted core
and the load network on the predriver output, a tanh clock through 50 ohm, 30 ns at each
VENV state and no mismatch. It gives the kept replica -0.15 (tt), -1.09 (ss_hot), +1.63
(ss_cold), -0.53 (ff_cold), -1.07 (fast, 1.62 V, 85 C), +2.52 (fast, 1.62 V, -20 C) and
+1.69 deg (typical, 1.62 V, -20 C). Its rising and falling edges move by up to 6.9 and 8.8
deg, in opposite directions at the slow corners, and the fundamental keeps what is left.
Each of the four drives the PMOS pull-up's gate through a 1 pF MIM from its inverter, so
that the gate swings below VENV by the same amount at every envelope:

- Top of the gate held by a PMOS clamp one threshold above VENV, the NMOS pull-up kept:
  +1.80 to +6.73 deg. The clamp only pulls down, so after the step to 1.8 V the gate
  stays low, the pull-up stays on longer and the ratio between the states falls to 2.8 to
  3.4.
- The same with the NMOS pull-up removed and the PMOS at w=96: +6.56 to +26.59 deg.
- A cross-coupled clamp pair, which holds the gate's top at VENV in both directions, no
  NMOS pull-up: +4.51 to +6.26 deg at every corner. The output dips to -0.27 V at 0.5 V
  as the gate's edge couples through, and its shape still changes with VENV.
- The cross-coupled pair with the NMOS pull-up kept: -4.89 to +0.37 deg.

None was run in the macro. The replica's own phase change with VENV stays the open cause;
twelve replicas in all have now been run against it (the two of the fourth design's plan,
the six above on the short macro bench and these four).

Where the fourth design stands
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

From the CI run of 97bc806 on a clean clone (extracted core); the scratch runs of the same
netlists before it gave the same figures:

====================================  =======  =======  =======  =======
Figure                                tt       ss_hot   ss_cold  ff_cold
====================================  =======  =======  =======  =======
det_track.track_err_deg, 10 samples   0.23-    0.72-    0.61-    0.09-
                                      1.41     1.76     1.64     1.62
det_blocks.channel_diff_deg           0.35     2.86     1.67     0.49
det_blocks.replica_change_deg         0.25     2.24     1.65     0.21
det_blocks.limiter_2db_diff_deg       0.21     0.81     0.29     0.18
det_blocks.limiter_slope_deg_db       0.19     0.57     0.40     0.13
det_blocks.limiter_20mv_fraction      0.98     0.96     0.98     0.99
det_blocks.operating_phase_deg        140      190      201      98
det_blocks.xor_offset_change_deg      0.93     1.87     0.56     1.61
det_start.startup_ns                  114      212      none     84
polar_run.pm_err_deg                  2.25     3.76     none     2.04
====================================  =======  =======  =======  =======

The tracking row is met at every corner with ten mismatch samples. The channel rows are
met at tt, and the rest of the channel difference is the replica's own phase change, which
the comparator's offset change partly cancels in the tracking figure. That cancelling is
not designed, so the channel, replica and comparator rows stay open. At ss_cold the
reading sits about 15 deg below the comparator's input phase, the held reading of
polar_run moves 0.55 deg after hold against 0.5 deg, and det_start sees the reading still
moving at the end of its run. Under mismatch the limiters' duty cycle spans 45.0 to 50.4 % at ss_cold and 48.75 to 55 %
at ss_hot (det_track, ten samples), past the 50 +- 3 % planned.

CI time of the fourth design
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The ``.ci/run`` of 97bc806 on a clean clone took 2776 s on 8 cores: 2064 s for the
macro's rows, 513 s for its faults, about 120 s for the core's sign-off and 73 s for the
unit tests. The 30 minutes aimed at are still missed. det_track's 40 runs at a 10 ps step
take about 215 s each beside the other runs, so they alone hold 8 cores for about 18
minutes, and the four polar_run runs follow them. The limiter fault now reruns det_blocks
rather than the 350 ns det_start, which took the faults from 1029 to 513 s. A ``make
crossings`` run went beside this CI run at the lowest priority. Its effect on the wall
time was not measured, and its own pa_sweep and det_start runs timed out and were run
again afterwards.

The ``.ci/run`` of 1801d2c on a clean clone took 4744 s on 8 cores: 3880 s for the macro's
rows, 579 s for its faults, about 200 s for the core's sign-off and 88 s for the unit
tests. The macro's rows now hold 60 det_track runs, 20 more for the two tracking rows
at fast devices and 1.62 V, which signoff starts after the others; the netlists are those
of 97bc806, and every figure of the table of characteristics at the locked corners
came out as in its run.
