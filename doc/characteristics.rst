.. Typed from the results table of the project overview (CI run of 2026-12-23, extracted
   core) until make datasheet writes this file from the run folders.

Figures of the CI run of 2026-12-23 on the extracted core, typed from the results table of
the project overview, which gives the worst figure of each row and few typical ones. The
polar_pa sign-off ended in SIGNOFF OPEN. The pa_core sign-off ended in SIGNOFF PASS.

.. list-table:: Electrical characteristics
   :header-rows: 1
   :widths: 30 12 20 14 10 14

   * - Row
     - Limit
     - Worst (corner)
     - Typical (tt)
     - Source
     - Status
   * - Output power into 50 ohm, 1.8 V envelope (extracted core), ``pout_1v8``
     - >= 8 dBm
     - 9.77 dBm (ss_hot)
     - not tabulated
     - extracted core
     - met
   * - Drain efficiency, 1.8 V envelope (extracted core), ``de_1v8``
     - >= 30 %
     - 36.5 % (ff_cold)
     - not tabulated
     - extracted core
     - met
   * - Drain efficiency, 0.5 V envelope, ``de_0v5``
     - >= 12 %
     - 22.8 % (ff_cold)
     - not tabulated
     - extracted core
     - met
   * - Output phase spread, envelope 0.5 to 1.8 V, ``phase_spread``
     - <= 10 deg
     - 4.08 deg (ss_hot)
     - not tabulated
     - extracted core
     - met
   * - Output amplitude error against 20log(Venv/1.8 V), 0.5 to 1.8 V, ``amplitude_tracking``
     - <= 1.5 dB
     - 0.45 dB (ss_hot)
     - not tabulated
     - extracted core
     - met
   * - Cascode M2 gate-drain voltage at the peak drain swing, ``m2_gate_drain``
     - <= 5.5 V
     - 0.70 V (ss_cold)
     - not tabulated
     - extracted core
     - met
   * - Total power from all supplies, 1.8 V envelope, detector off, ``power_total``
     - <= 60 mW at tt
     - 44.2 mW (tt)
     - 44.2 mW
     - extracted core
     - met
   * - Test-pin reading change against output phase change, mismatch, no trim, ``detector_tracking``
     - <= 3 deg, 10 samples a corner
     - 12.2 deg (ss_cold); no value at 5 samples of ss_hot and 4 of ss_cold
     - 2.55 to 5.90 deg (10 samples)
     - extracted core
     - open: CI run, extracted core, 10 samples a corner: 2.55 to 5.90 deg at tt (9 of 10 above 3) ...
   * - Polar run: output phase error under phase and envelope steps, typical, ``function_typical``
     - <= 10 deg at tt
     - 2.26 deg (tt)
     - 2.26 deg
     - extracted core
     - met
   * - Polar run: output phase error under phase and envelope steps, ``function_corners``
     - <= 10 deg
     - 2.26 deg (tt); no value at ss_hot, ss_cold
     - 2.26 deg
     - extracted core
     - open: CI run, extracted core: met at tt (2.26 deg) and ff_cold (2.05 deg)
   * - Detector enable to a test reading within 0.5 deg of final, ``detector_startup``
     - <= 200 ns
     - 184.5 ns (tt); no value at ss_hot, ss_cold
     - 184.5 ns
     - extracted core
     - open: CI run, extracted core: met at tt (184.5 ns) and ff_cold (129.3 ns)
   * - Least phase margin of the detector's feedback loops (hold buffer into the tester load, limiter self-bias), ``detector_stability``
     - >= 60 deg
     - 62.4 deg (tt)
     - 62.4 deg
     - schematic
     - met
   * - Model against transistors, output phase, ``model_phase``
     - <= 2 deg
     - not measured
     - no value
     - model
     - open: the real-number model and its model_check bench are not built yet
   * - Model against transistors, output amplitude, ``model_amplitude``
     - <= 0.5 dB
     - not measured
     - no value
     - model
     - open: the real-number model and its model_check bench are not built yet
   * - Sequencer self-checking bench around the model, failures, ``sequencer_bench``
     - <= 0 at tt
     - not measured
     - no value
     - sequencer RTL around the model (Icarus)
     - open: the self-checking bench around the real-number model is not built yet (a directed Icarus ...
   * - Sequencer reset test in Icarus, unknown outputs, ``sequencer_reset``
     - <= 0 at tt
     - not measured
     - no value
     - sequencer RTL (Icarus)
     - open: the reset test bench (seq_reset) is not built yet
   * - Sequencer routed with the stock flow, router violations, ``sequencer_routing``
     - <= 0 at tt
     - not measured
     - no value
     - sequencer routed (OpenROAD flow)
     - open: the sequencer has not been through the stock flow yet (seq_flow)
   * - Sequencer setup slack, worst of slow and fast, 5 % derate, ``sequencer_setup``
     - >= 0 ns at tt
     - not measured
     - no value
     - sequencer routed (OpenROAD flow)
     - open: the sequencer has not been through the stock flow yet (seq_flow)
   * - Sequencer hold slack, worst of slow and fast, 5 % derate, ``sequencer_hold``
     - >= 0 ns at tt
     - not measured
     - no value
     - sequencer routed (OpenROAD flow)
     - open: the sequencer has not been through the stock flow yet (seq_flow)
   * - Amplitude within 1 dB after a 0.5 to 1.8 V envelope step, ``envelope_step_settling``
     - <= 20 ns
     - 1.64 ns (tt)
     - 1.64 ns
     - extracted core
     - met (stretch)
   * - Phase spread with M2 as a conventional saturated cascode (recorded), ``conventional_cascode_spread``
     - none
     - 2.36 (ss_cold) to 3.85 (tt) deg; no value at ss_hot, ff_cold
     - 3.85 deg
     - extracted core
     - recorded (stretch)
   * - M1 drain peak within the thin-oxide rating (project row), ``node_x_peak``
     - <= 1.98 V
     - 1.89 V (ff_cold)
     - not tabulated
     - extracted core
     - met
   * - Change of the held test reading over 1 ms, RF off, tester load on TEST (project row), ``hold_droop``
     - <= 0.3 deg
     - 0.0099 deg (ss_hot)
     - not tabulated
     - schematic
     - met
   * - Drain efficiency at a 1.8 V envelope with the core extracted (load network and predriver from their schematics) (core sign-off), ``core_de_1v8``
     - >= 30 %
     - 36.5 % (ff_cold)
     - not tabulated
     - extracted core
     - met
