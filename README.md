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
          det_replica (half bridge from VENV) --> det_limiter    det_limiter <--------+
                                                  (reference)    (signal)
                                                       +--> det_xor <--+
                                                               |
          det_filter (two RC sections, T-switch on HOLD, 5 pF) --> det_buffer (VDDH) --> TEST
 SCLK SDI CSB RST_N --> pa_test_seq --> EN DET_EN HOLD ROUTE (through kit buffers)
```

## Results

Figures are from the whole `signoff run signoff/polar_pa.toml` of the CI run on
2026-12-22, on the schematic (estimated wire loads, junction areas from the fingers),
over the corners tt, ss_hot, ss_cold and ff_cold. No layout has been drawn or
extracted yet, and no figure comes from the model.

| Row | Limit | Worst (corner) | Source | Status |
|---|---|---|---|---|
| Output power at 1.8 V | >= 8 dBm, extracted | 8.02 dBm (ss_hot) | schematic | met on the schematic only |
| Drain efficiency at 1.8 V | >= 30 %, extracted | 32.2 % (ss_hot) | schematic | met on the schematic only |
| Drain efficiency at 0.5 V | >= 12 % | 16.1 % (tt) | schematic | met |
| Phase spread 0.5 to 1.8 V | <= 10 deg | 8.0 deg (ss_hot) | schematic | met |
| Amplitude error | <= 1.5 dB | 1.18 dB (ff_cold) | schematic | met |
| M2 gate-drain peak | <= 5.5 V | 1.58 V (ff_cold) | schematic | met |
| Total power at 1.8 V, detector off | <= 60 mW at tt | 34.6 mW (tt) | schematic | met |
| Polar run phase error, typical | <= 10 deg | 6.4 deg (tt) | schematic | met |
| Polar run phase error, corners | <= 10 deg | no value at ss_hot, ss_cold | schematic | open |
| Detector tracking, mismatch | <= 3 deg | 19.0 to 22.9 deg at ff_cold; no value at tt, ss_hot, ss_cold, where the reading is more than 20 deg from the phase it reads | schematic | open |
| Detector start-up | <= 200 ns | 174 ns (ss_cold); no value at tt and ss_hot, where the reading is 33 and 73 deg off | schematic | open |
| Envelope step settling (stretch) | <= 20 ns | 2.0 ns (tt) | schematic | met |
| Conventional cascode spread (recorded) | none | 16.5 to 20.2 deg, 19.6 at tt | schematic | recorded |

The conventional cascode (VG2 forced to 1.5 V) spreads by 19.6 deg at tt, against 6.4 deg
with M2 in triode. The rows of the model and of the sequencer's own benches and flow are
not built yet. Every open item, with its reason and best figure, is listed in
`signoff/pending`, which CI prints after the verdict.

![Phase and output power against envelope](doc/pa_sweep.png)

The plot is made by `doc/plot_sweep.py` from the pa_sweep post logs of the same run
(`python3 doc/plot_sweep.py build/signoff/polar_pa/spec doc/pa_sweep.png`), on the
schematic.

Diagnostics of the typical sweep (pa_sweep at tt, schematic): M2 at the switch current
peak has VGS 2.58 V and VDS 0.22 V (triode), VG2 ripple is 24 mV, and the feedthrough at
VENV = 0 is -20.6 dB of the 0.5 V output, short of its -35 dB budget.

## Use

```
make          # typical envelope sweep of the whole macro, with its table of figures
make test     # what CI runs: the co-simulation build, the sequencer's Icarus bench,
              # the measurement unit tests and the whole sign-off
```

The sign-off is the machine's `signoff` command, a tool the project needs but does not
contain. Its last line is the verdict, and only SIGNOFF PASS is signed off. While open
rows stand in `signoff/pending` it ends with SIGNOFF FAIL or SIGNOFF OPEN, and no
release is cut. `.ci/run` took 319 s of wall time on 8 cores, the sign-off's spec check 296 s of it,
and it prints its own wall time at the end.

Other tools used as installed on the machine: ngspice 45 with d_cosim and Icarus
Verilog (the sequencer runs inside the transistor benches), the SKY130 kit under
`$PDK_ROOT`, Python 3 with numpy and pytest.

## Layout of the repository

| Path | Contents |
|---|---|
| `ip/` | one hand-written SPICE subcircuit per block, and the top `polar_pa` |
| `rtl/` | the test-mode sequencer |
| `benches/` | ngspice decks and the post scripts that turn their records into figures |
| `tests/` | unit tests of the post scripts, and the sequencer's Icarus bench |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design review and design notes |

## Sequencer commands

An 8-bit command is shifted in MSB first on SCLK rising while CSB is low, and acts at
the eighth bit. CSB high clears the bit counter, and bits after the eighth are ignored.

| Bits | Field | Meaning |
|---|---|---|
| 7:6 | mode | 00 off, 01 transmit, 10 test read, 11 off |
| 5:0 | settle | a test read asserts HOLD after (settle + 1) x 16 SCLK cycles |

A test read asserts EN, DET_EN and ROUTE together, and HOLD after the settle count.
