import sys

import numpy as np

import rfmeas
from rfmeas import MeasurementError

# SCHEDULE OF THE POLAR_RUN DECK
# Each phase window is the last WINDOW_PERIODS carrier periods before its end time.
PHASE_WINDOWS = [     # end (ns), envelope (V)
    (210.0, 0.5),
    (240.0, 1.8),
    (270.0, 1.8),
    (300.0, 1.0),
    (330.0, 1.0),
]
ENVELOPE_STEP_NS = 210.0      # start of the 0.5 to 1.8 V ramp
SETTLED_WINDOW = 1            # index of the 1.8 V window that sets the final amplitude
SETTLE_BAND_DB = 1.0
PRE_HOLD_END_NS = 660.0       # hold is asserted at about 670 ns
HELD_END_NS = 780.0           # after the envelope has moved back to 1.8 V
WINDOW_PERIODS = 12
VENV_TOLERANCE_MV = 30.0
HOLD_DRIFT_DEG = 0.5          # held reading while the envelope moves

COLUMNS = ["rfin_src", "rfout", "venv", "vdd", "test", "hold", "xor_sig", "xor_ref"]


def parse_arguments(argv):
    return rfmeas.argument_parser("polar_run").parse_args(argv)


def window_start(end_ns):
    return rfmeas.window_ending(end_ns, WINDOW_PERIODS)


# PHASE AND ENVELOPE STEPS

def measure_phase_window(data, end_ns, level, expect_amp_1v8):
    reference, output = rfmeas.drive_and_output(data, level, window_start(end_ns),
                                                WINDOW_PERIODS, VENV_TOLERANCE_MV)
    expected = rfmeas.expected_amplitude(expect_amp_1v8, level)
    return {
        "end": end_ns,
        "level": level,
        "amplitude": abs(output),
        "phase": rfmeas.phase_deg(output, reference),
        "note": rfmeas.amplitude_gate(abs(output), expected),
    }


def settle_time_ns(data, step_ns, final_amplitude):
    """Time from the envelope step until every later one-period amplitude stays
    within the band about the final amplitude."""
    time = data["time"]
    period = 1.0 / rfmeas.F0
    step = step_ns * 1e-9
    last_end = window_start(PHASE_WINDOWS[SETTLED_WINDOW][0])
    starts = step + period * np.arange(int((last_end - step) / period))
    if starts.size == 0:
        raise MeasurementError("no carrier period between the envelope step and its window")

    errors = np.array([
        20.0 * np.log10(max(abs(rfmeas.fundamental(time, data["rfout"], start, 1)), 1e-12)
                        / final_amplitude)
        for start in starts])
    outside = np.flatnonzero(np.abs(errors) > SETTLE_BAND_DB)
    if outside.size == 0:
        return 0.0
    return (starts[outside[-1]] + period - step) * 1e9


# TEST READ THROUGH THE SEQUENCER

def reading_deg(data, start):
    return rfmeas.reading_deg(data["time"], data["test"], data["vdd"], start, WINDOW_PERIODS)


def measure_test_read(data):
    time = data["time"]
    before = window_start(PRE_HOLD_END_NS)
    after = window_start(HELD_END_NS)

    hold_before = rfmeas.window_peak(time, data["hold"], before, WINDOW_PERIODS)
    hold_after = np.min(rfmeas.window_values(time, data["hold"], after, WINDOW_PERIODS))
    vdd = rfmeas.window_mean(time, data["vdd"], after, WINDOW_PERIODS)

    signal, reference = rfmeas.xor_inputs(data, before, WINDOW_PERIODS, "before hold")

    held = reading_deg(data, before)
    result = {
        "test_phase_deg": rfmeas.detector_phase_deg(signal, reference),
        "test_reading_deg": held,
        "test_hold_drift_deg": reading_deg(data, after) - held,
    }
    notes = []
    if hold_before > 0.5 * vdd or hold_after < 0.5 * vdd:
        notes.append("HOLD is not low before the hold time and high after it")
    mismatch = rfmeas.reading_mismatch(result["test_reading_deg"], signal, reference)
    if mismatch:
        notes.append(mismatch)
    if abs(result["test_hold_drift_deg"]) > HOLD_DRIFT_DEG:
        notes.append(f"held reading moved {result['test_hold_drift_deg']:+.2f} deg"
                     f" (tolerance {HOLD_DRIFT_DEG:g} deg)")
    return result, notes


# RUN

def measure(data, arguments):
    windows = [measure_phase_window(data, end, level, arguments.expect_amp_1v8)
               for end, level in PHASE_WINDOWS]
    notes = [f"window ending at {window['end']:g} ns: {window['note']}"
             for window in windows if window["note"]]
    figures = {}

    for index, window in enumerate(windows, start=1):
        if window["note"] is None:
            figures[f"phase_w{index}_deg"] = window["phase"]

    settled = windows[SETTLED_WINDOW]
    if settled["note"] is None:
        figures["settle_ns"] = settle_time_ns(data, ENVELOPE_STEP_NS, settled["amplitude"])

    test_read, test_notes = measure_test_read(data)
    figures.update(test_read)
    notes.extend(test_notes)

    if notes:
        notes.append("pm_err_deg is not printed")
    else:
        figures["pm_err_deg"] = rfmeas.phase_spread_deg([window["phase"] for window in windows])
    return figures, notes


def main(argv=None):
    return rfmeas.run_post("polar_run_post", "polar_run.dat", COLUMNS, measure,
                           parse_arguments(argv))


if __name__ == "__main__":
    sys.exit(main())
