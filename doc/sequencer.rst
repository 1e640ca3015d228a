Test-mode sequencer
===================

``rtl/pa_test_seq.sv`` takes an 8-bit command from a three-wire serial port and
drives the enables of the PA and the detector. It has one clock domain (SCLK, up to
50 MHz) and an asynchronous, active-low reset (RST_N). Its outputs reach the analog
blocks through kit buffers.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Use
   * - SCLK
     - in
     - serial clock, data taken on the rising edge
   * - SDI
     - in
     - serial data, MSB first
   * - CSB
     - in
     - frame select, active low
   * - RST_N
     - in
     - asynchronous reset, active low
   * - pa_en
     - out
     - EN of the predriver
   * - det_en
     - out
     - DET_EN of the replica, limiters and XOR
   * - route
     - out
     - ROUTE, enables det_buffer onto TEST
   * - hold
     - out
     - HOLD, the T-switch in front of the hold capacitor

Commands
--------

A command is shifted in while CSB is low and acts on the eighth rising edge of SCLK
(the command edge). CSB high clears the bit counter asynchronously, and bits after
the eighth are ignored until CSB rises, so a short or long frame never shifts the
next command. Reset clears every output.

.. list-table::
   :header-rows: 1

   * - Mode (bits 7:6)
     - pa_en
     - det_en
     - route
     - hold
   * - 00 off
     - 0
     - 0
     - 0
     - 0
   * - 01 transmit
     - 1
     - 0
     - 0
     - 0
   * - 10 test read
     - 1
     - 1
     - 1
     - 0, then 1 after the settle count
   * - 11 reserved
     - 0
     - 0
     - 0
     - 0

Bits 5:0 are the settle field. They matter only in a test read.

Timing of a test read
---------------------

pa_en, det_en and route rise together on the command edge. Route closes at the
start so that the tester load is charged by the filter and no held charge is shared
with it. Hold rises on the (settle + 1) x 16th rising edge after the command edge,
which is 320 ns for settle 0 and 20.48 us for settle 63 at 50 MHz. The tester must
keep SCLK running through the count. Hold then stays high, and the reading stays on
TEST, until the next complete command or a reset. A new command always clears hold
and restarts the count.

Verification
------------

We check the sequencer in three command benches of ``signoff/polar_pa.toml``, each
with ``no_corners`` and a row at tt. The two Icarus benches are compiled in their
run folder from ``rtl/pa_test_seq.sv`` by ``benches/seq_sim.sh``, so a planted fault
is what runs. The directed bench ``tests/rtl/pa_test_seq_tb.sv`` (``make
rtl-test``) stays as it was. The directed bench and both sign-off benches take the
sequencer instance and the frame tasks from ``tests/rtl/seq_serial.svh``, so each
of them is compiled with ``-I tests/rtl``.

**seq_bench** (``tests/rtl/pa_test_seq_model_tb.sv``) runs the RTL around the
real-number model ``polar_pa_model``, with SCLK at 50 MHz. A reference model of the
command table inside the bench counts SCLK edges from the command edge and predicts
pa_en, det_en, route and hold. The four outputs are compared on every falling edge
of SCLK and 1 ns after every reset, and every mismatch counts as a failure.

- Directed frames: settle 0 and 63 with SDI idle at 0 and at 1, a read frame left
  open through its count with SDI at 0, reserved mode, transmit, a short frame, a
  10-bit frame, a CSB glitch in a frame, reset in a frame and in a settle count.
- Random frames (seed 4711, 3000 rounds): commands of every mode, short and long
  frames, CSB glitches inside frames and while idle, resets inside frames and
  settle counts, and frames left open through the count. Settle is drawn mostly
  from 0 to 3, with 4 to 63 less often.
- Glitch and reset edges fall 0.05 ns off the 0.1 ns grid, so none meets a clock
  edge.
- The envelope moves between 0.5 and 1.8 V at random, and the drive phase at every
  round. The envelope moves only while no read is settling, since the filter needs
  the count to follow a step.
- After hold, the held reading (test_v x 360 / VDD) must stay within 0.5 deg of
  the model's reading at the hold instant, also after the envelope has moved.
- While route is low, test_hiz must be 1, and while pa_en is low the model's
  output amplitude must be 0.

The model reads ``tests/cases/seq_model_table.txt``, a hand-written test input with
an amplitude of 0.33 V at 0.5 V rising to 1.18 V at 1.8 V, 3.9 deg of phase spread
and readings from 78.9 to 82.1 deg. The bench prints ``frames``, ``held_reads``,
``checks`` and ``failures``, and exits non-zero only when the simulation breaks.

**seq_reset** (``tests/rtl/pa_test_seq_reset_tb.sv``) brings the sequencer into
each of six states (off, transmit, a read in its count, a read after hold, reserved,
three bits into a frame) and asserts RST_N at a random point of the cycle. In one
pass SCLK, SDI and CSB are all x while reset is low. In the other SCLK runs and SDI
and CSB toggle at random. A power-up case with every input x comes first. Each
output is sampled every 0.5 ns from 1 ns after RST_N falls until 40 SCLK cycles
after release, with CSB high and SDI at 0 from just before release. Every x or z
sample counts in ``unknown_outputs``.

**seq_flow** (``flow/run.sh``) hardens pa_test_seq with the kit's stock
OpenROAD-flow-scripts for sky130hd and then times the routed block.

- ``flow/config.mk`` reads the RTL with yosys' slang front end
  (SYNTH_HDL_FRONTEND = slang) and places it in a 60 um square die at a density of
  0.45, so that the stock grid has two met5 straps to reach.
- CORNERS = slow fast, with ss_100C_1v60 and ff_n40C_1v95 from the kit's
  sky130_fd_sc_hd Liberty. These are the nearest views to the macro's 1.62 V and
  1.98 V supply ends. HOLD_SLACK_MARGIN is 0.1 ns and the flow runs on 2 threads.
- ``flow/constraint.sdc`` sets SCLK to 20 ns with 0.25 ns of uncertainty, a 5 %
  derate (0.95 early, 1.05 late), inputs at 10 ns late and 2 ns early (the tester
  drives on the falling edge) and outputs at 4 ns into 10 fF.
- The work folder lies in the run folder. Nothing is written under the flow's
  install.
- ``flow/sta.tcl`` then loads one Liberty corner at a time in OpenROAD, reads
  ``6_final.odb``, the SDC and ``6_final.spef`` with propagated clocks, and writes
  the max and min path reports. The SPEF comes from OpenRCX's single RC corner and
  is used with both Liberty corners.
- ``flow/read_reports.py`` takes the last violation count of the detailed router
  and the worst slack over every path group of both corners. A missing report or a
  line it cannot read makes it print nothing and exit non-zero.
  ``tests/test_flow_reports.py`` tests it on report snippets in ``tests/cases``.

Synthesis merges det_en and route, which are always equal, so the block has 24
flip-flops. The routed block has 362 cells including fill and taps, and 1529 um2 of
cell area (64 % of the core).

Planted fault
-------------

``tests/faults/settle_short.patch`` loads the settle counter with
{settle, 4'b1110} instead of {settle, 4'b1111}, so hold rises one SCLK edge early in
every test read. Its [[fault]] entry, fault_settle_short, aims at sequencer_bench.

Results
-------

Each figure comes from one ``signoff sim signoff/polar_pa.toml BENCH --corner tt``
run of the logic. seq_flow times the routed layout with its extracted parasitics.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Figure
     - Run
   * - sequencer_bench
     - failures <= 0
     - 0 failures in 2829 frames, 491 held readings, 1019060 checks
     - seq_bench
   * - sequencer_reset
     - unknown_outputs <= 0
     - 0 unknown samples in 23941 samples over 13 resets
     - seq_reset
   * - sequencer_routing
     - route_violations <= 0
     - 0
     - seq_flow
   * - sequencer_setup
     - setup_slack_ns >= 0
     - 6.4456 ns (slow corner, SCLK clock group)
     - seq_flow
   * - sequencer_hold
     - hold_slack_ns >= 0
     - 0.1015 ns (fast corner, SCLK clock group)
     - seq_flow

The flow took 48 s of the 50 s run (``flow_seconds``). The worst setup path runs
from CSB to shift[6] at the slow corner. The worst hold path runs from shift[6] to
pa_en at the fast corner, where the flow's hold repair stopped at its 0.1 ns margin.
A scratch run of ``flow/sta.tcl`` on the same layout with the derate taken out of
the SDC gave 6.6334 ns of setup slack at the slow corner, so the derate is applied.

With settle_short.patch applied to a copy of the tree, seq_bench printed 492
failures (its reference reached hold 491 times), and ``make rtl-test`` printed 3.
