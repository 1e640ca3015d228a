import sys

import rfmeas

# SCHEDULE OF THE DET_TRACK DECK
# Each window is the last WINDOW_PERIODS carrier periods before its end time (ns).
STATES = [            # envelope (V), phase window end (hold), held reading window end
    (0.5, 325.0, 344.0),
    (1.8, 405.0, 419.0),
]
# ngspice's words when its operating point falls back to a transient one
FALLBACK_NOTE = "Transient op started"
WINDOW_PERIODS = 12
VENV_TOLERANCE_MV = 30.0

COLUMNS = ["rfin_src", "rfout", "venv", "vdd", "test", "xor_sig", "xor_ref", "filter"]


def parse_arguments(argv):
    parser = rfmeas.argument_parser("det_track")
    parser.add_argument("--log", help="ngspice log of the run (default $SIGNOFF_DIR/run.log)")
    return parser.parse_args(argv)


def operating_point_note(path):
    """Why the run cannot stand, or None when ngspice found its operating point
    without the transient fallback, which would leave the detector's start to chance."""
    try:
        with open(path, errors="replace") as stream:
            log = stream.read()
    except OSError as error:
        raise rfmeas.MeasurementError(f"cannot read {path}: {error.strerror}") from None
    if FALLBACK_NOTE in log:
        return "the operating point was found by the transient fallback"
    return None


def window_start(end_ns):
    return rfmeas.window_ending(end_ns, WINDOW_PERIODS)


def measure_state(data, level, phase_end, read_end, expect_amp_1v8):
    time = data["time"]
    start = window_start(phase_end)
    drive, output = rfmeas.drive_and_output(data, level, start, WINDOW_PERIODS,
                                            VENV_TOLERANCE_MV)
    signal, reference = rfmeas.xor_inputs(data, start, WINDOW_PERIODS,
                                          f"in the window ending at {phase_end:g} ns")

    reading = rfmeas.reading_deg(time, data["test"], data["vdd"], window_start(read_end),
                                 WINDOW_PERIODS)
    duty = {name: rfmeas.duty_pct(time, data[f"xor_{name}"], data["vdd"], start, WINDOW_PERIODS)
            for name in ("sig", "ref")}
    return {
        "level": level,
        "duty": duty,
        "phase": rfmeas.phase_deg(output, drive),
        "detector_phase": rfmeas.detector_phase_deg(signal, reference),
        "reading": reading,
        "ripple": float(rfmeas.volts_to_deg(
            rfmeas.window_peak_to_peak(time, data["filter"], start, WINDOW_PERIODS),
            rfmeas.window_mean(time, data["vdd"], start, WINDOW_PERIODS))),
        "note": (rfmeas.amplitude_gate(
                     abs(output), rfmeas.expected_amplitude(expect_amp_1v8, level))
                 or rfmeas.reading_mismatch(reading, signal, reference)),
    }


def measure(data, arguments):
    low, high = (measure_state(data, level, phase_end, read_end, arguments.expect_amp_1v8)
                 for level, phase_end, read_end in STATES)

    # The detector reads the lag of the reference behind the signal, so a lead of
    # RFOUT raises the reading.
    phase_change = rfmeas.wrap_deg(high["phase"] - low["phase"])
    reading_change = high["reading"] - low["reading"]

    figures = {
        "xor_phase_deg": high["detector_phase"],
        "xor_phase_0v5_deg": low["detector_phase"],
        "reading_0v5_deg": low["reading"],
        "reading_1v8_deg": high["reading"],
        "phase_change_deg": phase_change,
        "ripple_deg": max(low["ripple"], high["ripple"]),
    }
    for tag, state in (("0v5", low), ("1v8", high)):
        for name, value in state["duty"].items():
            figures[f"duty_{name}_{tag}_pct"] = value
    notes = [f"{state['level']:g} V window: {state['note']}" for state in (low, high)
             if state["note"]]
    fallback = operating_point_note(rfmeas.data_path(arguments.log, "run.log"))
    if fallback:
        notes.append(fallback)
    if notes:
        notes.append("track_err_deg is not printed")
    else:
        figures["track_err_deg"] = abs(reading_change - phase_change)
    return figures, notes


def main(argv=None):
    return rfmeas.run_post("det_track_post", "det_track.dat", COLUMNS, measure,
                           parse_arguments(argv))


if __name__ == "__main__":
    sys.exit(main())
