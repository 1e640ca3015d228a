# mirel-polar: polar-transmitter class-E PA macro on SKY130

mirel-polar is a cascode class-E power amplifier macro for a body-worn 2.44 GHz polar
transmitter. The phase-modulated clock drives switch M1 through a tapered inverter
buffer, and the envelope (0.5 to 1.8 V) is the drain supply. Cascode M2 is a thick-oxide
device whose gate is held high enough that M2 stays in triode as a near-constant
resistance at every envelope, which keeps the output phase flat (Vdd/PM correction, after
Tsou, Wuen and Wen, "A Design of CMOS Class-E Power Amplifier with Phase Correction for
EER/Polar Systems", IEICE Trans. Electron., 2010, section 2.2). A test-mode phase
detector reads the output phase as a DC voltage on the TEST pin, and a small
SystemVerilog sequencer runs the test modes from a three-wire serial port.

```
 VDD 1.8 V (drivers, detector)     VDDH 3.3 V (VG2, buffer)      VENV 0.5..1.8 V
                                                                   |
 RFIN --> pa_predriver --> pa_core -----------------> DRAIN --> pa_load --> RFOUT (50 ohm)
          (NAND2, taper)   (final driver, M1, M2,               (feed L, shunt MIM,   |
             EN  |         VG2 divider + two replicas)           series C, traps)     |
                 |                                                                    |
          det_replica (half bridge from VENV)                                    det_pad
          det_ladder --> det_limiter (reference)    det_limiter (signal) <-- det_ladder <+
                                 +--> det_xor (paired edges) <--+
                                            |
          det_filter (two RC sections, T-switch on HOLD, 5 pF) --> det_buffer (VDDH) --> TEST
 SCLK SDI CSB RST_N --> pa_test_seq --> EN DET_EN HOLD ROUTE (through kit buffers)
```

## Results

Every figure below comes from the `.ci/run` of 2026-12-24 on a clean clone of 1801d2c
(empty HOME, shared/ beside it, 8 cores; wall time 4744 s, past the 30 minutes aimed at,
see the design notes, "CI time of the fourth design"), over the corners tt,
ss_hot, ss_cold and ff_cold, and for two project rows fast devices at 1.62 V and 85 or
-20 C. The core (final driver, M1, M2, VG2 bias) is drawn and
extracted (capacitance only), and every bench of the macro simulates that extracted
core with the other blocks from their schematics ("extracted core" below). Benches of
detector blocks alone run on schematics. The model rows compare the real-number model
with a transistor run on the extracted core, and the sequencer rows come from Icarus
and the stock OpenROAD flow. The drawn core's own sign-off
(`signoff run signoff/pa_core.toml`) ends in SIGNOFF PASS: DRC with KLayout and Magic,
LVS, extraction, core_de_1v8 at every corner and its planted strap fault. The kit's
KLayout deck on this machine holds no licon.15 (npc round a poly licon, 0.1 um), so a
unit test checks that rule on the drawn core, with a planted short npc that it must
find. The macro's sign-off ends in SIGNOFF OPEN, with every miss listed in
`signoff/pending`. The datasheet (`doc/datasheet.rst`) holds the same figures with the
typical column.

| Row | Limit | Worst (corner) | Source | Status |
|---|---|---|---|---|
| Output power at 1.8 V | >= 8 dBm | 9.72 dBm (ss_hot) | extracted core | met |
| Drain efficiency at 1.8 V | >= 30 % | 36.0 % (ff_cold) | extracted core | met |
| Drain efficiency at 0.5 V | >= 12 % | 22.5 % (ff_cold) | extracted core | met |
| Phase spread 0.5 to 1.8 V | <= 10 deg | 4.10 deg (ss_hot) | extracted core | met |
| Amplitude error | <= 1.5 dB | 0.47 dB (ss_hot) | extracted core | met |
| M2 gate-drain peak | <= 5.5 V | 0.69 V (ss_cold) | extracted core | met |
| Total power at 1.8 V, detector off | <= 60 mW at tt | 45.3 mW (tt) | extracted core | met |
| Node X peak (our row) | <= 1.98 V | 1.90 V (ff_cold) | extracted core | met |
| Polar run phase error, typical | <= 10 deg | 2.25 deg (tt) | extracted core | met |
| Polar run phase error, corners | <= 10 deg | 3.76 deg at ss_hot; fails at ss_cold: the held reading moves 0.55 deg after hold against 0.5 deg | extracted core | open |
| Detector tracking, 10 samples a corner | <= 3 deg | 1.76 deg (ss_hot); 0.09 to 1.76 deg over all 40 samples | extracted core | met |
| Detector tracking, fast devices at 1.62 V, 85 and -20 C (our rows) | <= 3 deg | 3.32 deg (85 C, sample 1), 4.75 deg (-20 C, sample 7) | extracted core | open |
| Detector start-up | <= 200 ns | 114 ns (tt), 84 ns (ff_cold), 212 ns (ss_hot); fails at ss_cold: the reading is still moving 40 ns before the end of the 350 ns run | extracted core | open |
| Detector loops, least phase margin | >= 60 deg | 74.4 deg (ss_hot) | extracted core and schematic blocks | met |
| Held reading droop over 1 ms (our row) | <= 0.3 deg | 0.025 deg (ss_hot) | schematic (detector blocks) | met |
| Channel difference, 0.5 to 1.8 V (our row) | <= 0.6 deg | 0.35 (tt) to 2.86 deg (ss_hot) | extracted core | open |
| Limiter duty cycle (our row) | 47 to 53 % | 47.5 % (ss_cold), 52.25 % (ss_hot) | extracted core | met |
| Comparator local slope (our row) | 0.85 to 1.15 | 0.79 (ss_cold) | schematic (detector blocks) | open |
| Comparator offset change (our row) | <= 0.3 deg | 0.56 (ss_cold) to 1.87 deg (ss_hot) | extracted core | open |
| Edge pairing over four enable instants (our row) | <= 0.5 deg | 0.061 deg (ss_hot) | schematic (detector blocks) | met |
| Replica phase change (our row) | <= 0.2 deg | 0.21 (ff_cold) to 2.24 deg (ss_hot) | extracted core | open |
| Replica feedthrough at VENV = 0 (our row) | <= 0.7 % | 2.2 (ff_cold) to 3.2 % (ss_cold) | extracted core | open |
| Limiter change difference, channels 2 dB apart (our row) | <= 0.4 deg | 0.81 deg (ss_hot) | schematic (detector blocks) | open |
| Limiter slope at the corner's RFOUT ratio (our row) | <= 0.5 deg/dB | 0.57 deg/dB (ss_hot) | schematic (detector blocks) | open |
| Limiter output at 20 mV (our row) | >= 0.9 of a square | 0.96 (ss_hot) | schematic (detector blocks) | met |
| Comparator operating phase (our row) | 150 to 210 deg | 98 (ff_cold) to 201 deg (ss_cold), 140 deg at tt | extracted core | open |
| Buffer error 120 ns after a 1.2 V step (our row) | <= 0.5 deg | 0.061 deg (ss_hot) | schematic (det_buffer) | met |
| Buffer slew rate (our row) | >= 25 V/us | 39.0 V/us (ss_hot) | schematic (det_buffer) | met |
| Buffer current from VDDH (our row) | <= 0.5 mA | 0.42 mA (ff_cold) | schematic (det_buffer) | met |
| Envelope step settling (stretch) | <= 20 ns | 1.64 ns (tt) | extracted core | met |
| Conventional cascode spread (recorded) | none | 2.41 to 7.53 deg | extracted core | recorded |
| Model against transistors, phase | <= 2 deg | 0.177 deg (ff_cold) | model against the extracted core | met |
| Model against transistors, amplitude | <= 0.5 dB | 0.041 dB (ss_cold) | model against the extracted core | met |
| Phase spread that the model gives (our row) | <= 10 deg | 4.18 deg (ss_hot) | model against the extracted core | met |
| Sequencer bench around the model, failures | 0 | 0 | sequencer RTL in Icarus | met |
| Sequencer reset test, unknown outputs | 0 | 0 | sequencer RTL in Icarus | met |
| Sequencer routing violations | 0 | 0 | stock OpenROAD flow, sky130hd | met |
| Sequencer setup slack, slow and fast, 5 % derate | >= 0 ns | 6.45 ns | stock OpenROAD flow, sky130hd | met |
| Sequencer hold slack, slow and fast, 5 % derate | >= 0 ns | 0.102 ns | stock OpenROAD flow, sky130hd | met |

The detector is in its fourth design: limiters of six identical current-mode stages that
limit from 20 mV at every corner, the third design's RC ladders, replica, paired-edge
comparator (its reading is V(TEST) x 360 / VDD), filter, hold and class-AB buffer, and a
0.7 kohm pad in front of the RFOUT ladder that centres the comparator at the slow corners.
The replica's own phase still moves with VENV at the ss corners, and two replicas timed by
1.8 V gates alone missed their rows; the design notes record every attempt ("Test-mode
detector, fourth design").

What the triode bias buys over a conventional saturated cascode (VG2 forced to 1.5 V,
the conventional bench against pa_sweep, same CI run, extracted core):

| Corner | Output at 1.8 V, triode / conventional | Amplitude error | Phase spread |
|---|---|---|---|
| tt | 11.38 / 6.33 dBm | 0.28 / 3.43 dB | 2.43 / 3.80 deg |
| ss_hot | 9.72 / 3.46 dBm | 0.47 / 4.78 dB | 4.10 / 6.75 deg |
| ss_cold | 11.11 / 4.76 dBm | 0.21 / 4.94 dB | 2.96 / 2.41 deg |
| ff_cold | 12.35 / 8.49 dBm | 0.44 / 2.43 dB | 2.10 / 7.53 deg |

The four planted slips are caught by the sign-off: the M1 source strap (LVS of the
core), the M2 bias tap (phase spread, and the model's spread through a second entry), the
limiter's bias reference resistor (the limiter's output at 20 mV in det_blocks) and the
settle count (sequencer bench).

The load is a high-pass match (4.1 nH feed as its shunt arm, a 2.72 pF coupling MIM
stack, series traps at 2f0 and 3f0), retuned so that the drain stays capacitive at every
MIM corner. It holds the phase so well that the conventional cascode spreads only 2.4 to
7.5 deg, while it loses 4 to 6 dB of output and tracks the envelope within 2.4 to 5.0 dB
only. The stage is still hard-switched: M1 turns on at 81 to 98 % of the drain peak. At
1.8 V, H2 at RFOUT is -28.6 dBc at tt and -17.3 dBc at ff_cold; at 0.5 V it rises to
-21.5 dBc (tt) and -12.0 dBc (ss_cold). The feedthrough at VENV = 0 reads -20.3 to
-23.5 dB of the 0.5 V output against a -35 dB budget (a diagnostic while the spread
holds).

![Phase and output power against envelope](doc/pa_sweep.png)

The plot is made by `doc/plot_sweep.py` from the pa_sweep post logs of the same run
(`python3 doc/plot_sweep.py build/signoff/polar_pa/spec doc/pa_sweep.png`), on the
extracted core.

![Drawn core](doc/pa_core_layout.png)

The layout plot is made by `python3 doc/plot_layout.py build/gds/pa_core.gds
doc/pa_core_layout.png` from the GDS that `make layout` writes. The core covers
24307 um2.

## Use

```
make            # typical envelope sweep of the whole macro, with its table of figures
make layout     # draws the core: build/gds/pa_core.gds (never committed)
make test       # what CI runs: the co-simulation build, the sequencer's Icarus bench,
                # the unit tests (measurements, the core's npc rule), then the sign-off
                # of the drawn core and of the whole macro
make crossings  # the corner crossings, outside CI (doc/crossings.rst)
make datasheet RUN=build/signoff/polar_pa CORE_RUN=build/signoff/pa_core LABEL="CI run of ..."
                # the datasheet's plots and table from finished sign-off runs, outside CI
make model-ofdm # the real-number model on an OFDM-like record, outside CI (doc/model.rst)
```

The sign-off is the machine's `signoff` command, a tool the project needs but does not
contain. Its last line is the verdict, and only SIGNOFF PASS is signed off. The drawn
core (signoff/pa_core.toml) ends in SIGNOFF PASS. The macro (signoff/polar_pa.toml)
ends in SIGNOFF OPEN or SIGNOFF FAIL while open rows stand in `signoff/pending`, and no
release is cut. `.ci/run` prints its own wall time at the end.

Other tools used as installed on the machine: ngspice 45 with d_cosim and Icarus
Verilog (the sequencer runs inside the transistor benches), Magic and Netgen (through
signoff's extraction and LVS), KLayout and its Python module (the layout script and
DRC), the SKY130 kit under `$PDK_ROOT`, Python 3 with numpy and pytest, and matplotlib
and docutils for the datasheet (not needed in CI).

## Layout of the repository

| Path | Contents |
|---|---|
| `ip/` | one hand-written SPICE subcircuit per block, and the top `polar_pa` |
| `rtl/` | the test-mode sequencer |
| `model/` | the real-number model, its Icarus driver and the OFDM record scripts |
| `benches/` | ngspice decks and the post scripts that turn their records into figures |
| `tests/` | unit tests of the post scripts, the datasheet scripts and the core's npc rule, the planted faults, and the sequencer's Icarus bench |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `layout/` | the klayout.db script that draws the core |
| `doc/` | datasheet, design review, design notes, corner crossings and the plots with their scripts |

## Sequencer commands

An 8-bit command is shifted in MSB first on SCLK rising while CSB is low, and acts at
the eighth bit. CSB high clears the bit counter, and bits after the eighth are ignored.

| Bits | Field | Meaning |
|---|---|---|
| 7:6 | mode | 00 off, 01 transmit, 10 test read, 11 off |
| 5:0 | settle | a test read asserts HOLD after (settle + 1) x 16 SCLK cycles |

A test read asserts EN, DET_EN and ROUTE together, and HOLD after the settle count.
