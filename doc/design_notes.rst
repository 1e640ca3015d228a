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
- At ss_cold the self-biased input stage sits near threshold (Vtn + |Vtp| is about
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

Test-mode detector, second design
---------------------------------

The second design compares RFOUT with an envelope-scaled replica of the
drive, so that both limiters see the same amplitude and edge rate and their
amplitude-dependent delays cancel. The blocks are:

- det_replica: two centring inverters from the predriver output, an enable
  gate, a phase split (inverter and always-on pass gate), skewed switch drivers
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

Hold. The T-switch keeps the held node in place: det_hold reads a droop of
0.005 deg over 1 ms at tt and 0.010 deg at ss_cold, with the XOR output at the
far rail. The hold step is 0.19 to 0.22 deg; it is not part of the droop row.
A first det_hold record at ss_hot was refused by its post script because
wrdata printed two equal time stamps with seven digits; the deck now prints
twelve.

Limiter loop at ff_cold. det_stability reads 63 deg for the signal limiter's
self-bias loop at tt and 70 deg at both ss corners, but 10 deg at ff_cold.
There the return ratio reads 3.5 dB at -180 deg from low frequency up to
300 MHz, and at tt it reads 0.52 at 0 deg at 10 MHz. A DC sweep of the input
stage with its gate forced gives a gain of about -11 at its trip point at tt,
so the probe does not yet read the loop it breaks. The Tian formula itself
gave the analytic margin (52.1 deg) on a two-pole test loop. This is open.

The figures below are from the schematic, one run each, with no mismatch
samples (`signoff sim` at the corner named).

=================================  ======  ======  =======  =======
Figure                             tt      ss_hot  ss_cold  ff_cold
=================================  ======  ======  =======  =======
det_track.track_err_deg            3.68    none    none     0.68
det_track.xor_phase_deg (1.8 V)    80.3    115.1   122.3    60.1
det_track.ripple_deg               0.50    1.31    1.54     0.44
det_start.startup_ns               180     none    none     128
det_stability.phase_margin_deg     63.2    70.1    69.6     10.1
det_stability.pm_buffer_deg        77.0    77.1    81.6     76.8
det_hold.droop_deg                 0.001   0.010   0.010    0.0003
=================================  ======  ======  =======  =======

det_blocks at tt prints a replica duty cycle of 54.0 to 54.75 %, a limiter k of
1.41 deg V (1.86 deg V between 0.24 and 0.27 V) and an XOR slope of 1.46.
