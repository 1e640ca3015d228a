import sys

import numpy as np

import rfmeas
from rfmeas import MeasurementError

# SCHEDULE OF THE DET_BLOCKS DECK
# Each window is the last WINDOW_PERIODS carrier periods before its end time (ns).
WINDOW_PERIODS = 12
VENV_TOLERANCE_MV = 30.0
STATES = [(0.5, 16.0), (1.8, 40.0)]          # envelope (V), window end
STEPS = [(150.0, 10.5, 16.5), (180.0, 22.5, 28.5), (210.0, 34.5, 40.0)]  # centre, -3 and +3 deg
PAIRING_END_NS = 40.0
PAIRS = 4

COLUMNS = (["rfin_src", "rfout", "venv", "vdd", "sig", "ref", "macro_rise", "macro_fall",
            "ca", "cb", "rise", "fall"]
           + [f"{edge}{index}" for index in range(1, PAIRS + 1) for edge in ("rise", "fall")])


def parse_arguments(argv):
    return rfmeas.argument_parser("det_blocks").parse_args(argv)


def window(end_ns):
    return rfmeas.window_ending(end_ns, WINDOW_PERIODS)


def phasor(data, name, start):
    value = rfmeas.fundamental(data["time"], data[name], start, WINDOW_PERIODS)
    if abs(value) < 1e-3:
        raise MeasurementError(f"{name} does not toggle in the window at {start * 1e9:.3f} ns")
    return value


def duty_pct(data, name, start):
    """Share of the window above half the supply."""
    grid = rfmeas.window_grid(data["time"], start, WINDOW_PERIODS)
    samples = np.interp(grid, data["time"], data[name])
    supply = rfmeas.window_mean(data["time"], data["vdd"], start, WINDOW_PERIODS)
    return float(np.mean(samples > 0.5 * supply) * 100.0)


def comparator_reading(data, rise, fall, start):
    """Reading in degrees of a comparator's two outputs, by the detector's law."""
    time = data["time"]
    supply = rfmeas.window_mean(time, data["vdd"], start, WINDOW_PERIODS)
    mean = 0.5 * (rfmeas.window_mean(time, data[rise], start, WINDOW_PERIODS)
                  + rfmeas.window_mean(time, data[fall], start, WINDOW_PERIODS))
    return float(rfmeas.volts_to_deg(mean, supply))


def farthest(values, centre):
    """The value farthest from centre (the first of equals)."""
    return max(values, key=lambda value: abs(value - centre))


# CHANNELS IN THE MACRO

def measure_state(data, level, end_ns, expect_amp_1v8):
    start = window(end_ns)
    drive, output = rfmeas.drive_and_output(data, level, start, WINDOW_PERIODS,
                                            VENV_TOLERANCE_MV)
    signal, reference = phasor(data, "sig", start), phasor(data, "ref", start)
    detector_phase = rfmeas.detector_phase_deg(signal, reference)
    return {
        "signal_channel": rfmeas.phase_deg(signal, output),
        "reference_channel": rfmeas.phase_deg(reference, drive),
        "detector_phase": detector_phase,
        "offset": comparator_reading(data, "macro_rise", "macro_fall", start) - detector_phase,
        "duty": {"sig": duty_pct(data, "sig", start), "ref": duty_pct(data, "ref", start)},
        "note": rfmeas.amplitude_gate(abs(output),
                                      rfmeas.expected_amplitude(expect_amp_1v8, level)),
    }


def channel_figures(data, expect_amp_1v8):
    low, high = (measure_state(data, level, end, expect_amp_1v8) for level, end in STATES)
    notes = [f"{level:g} V window: {state['note']}"
             for (level, _), state in zip(STATES, (low, high)) if state["note"]]
    if notes:
        notes.append("the channel figures are not printed")
        return {}, notes

    signal_change = float(rfmeas.wrap_deg(high["signal_channel"] - low["signal_channel"]))
    reference_change = float(rfmeas.wrap_deg(high["reference_channel"]
                                             - low["reference_channel"]))
    duties = {f"duty_{name}_{tag}_pct": state["duty"][name]
              for tag, state in (("0v5", low), ("1v8", high)) for name in ("sig", "ref")}
    figures = {
        "signal_change_deg": signal_change,
        "reference_change_deg": reference_change,
        "channel_diff_deg": abs(signal_change - reference_change),
        "xor_phase_0v5_deg": low["detector_phase"],
        "xor_phase_deg": high["detector_phase"],
        "xor_offset_change_deg": abs(high["offset"] - low["offset"]),
        "limiter_duty_pct": farthest(list(duties.values()), 50.0),
    }
    figures.update(duties)
    return figures, []


# COMPARATOR

def slope_figures(data):
    figures = {}
    slopes = []
    for centre, low_end, high_end in STEPS:
        points = []
        for end in (low_end, high_end):
            start = window(end)
            phase = rfmeas.detector_phase_deg(phasor(data, "ca", start), phasor(data, "cb", start))
            points.append((phase, comparator_reading(data, "rise", "fall", start)))
        (phase_low, reading_low), (phase_high, reading_high) = points
        if not 4.0 < phase_high - phase_low < 8.0:
            raise MeasurementError(f"the step about {centre:g} deg spans"
                                   f" {phase_high - phase_low:.2f} deg at the comparator,"
                                   " not about 6")
        slope = (reading_high - reading_low) / (phase_high - phase_low)
        figures[f"xor_slope_{centre:.0f}"] = slope
        slopes.append(slope)
    figures["xor_slope"] = farthest(slopes, 1.0)
    return figures


def pairing_figures(data):
    start = window(PAIRING_END_NS)
    readings = [comparator_reading(data, f"rise{index}", f"fall{index}", start)
                for index in range(1, PAIRS + 1)]
    return {"pairing_spread_deg": float(np.ptp(readings)),
            "pairing_reading_deg": float(np.mean(readings))}


def measure(data, arguments):
    figures, notes = channel_figures(data, arguments.expect_amp_1v8)
    figures.update(slope_figures(data))
    figures.update(pairing_figures(data))
    return figures, notes


def main(argv=None):
    return rfmeas.run_post("det_blocks_post", "det_blocks.dat", COLUMNS, measure,
                           parse_arguments(argv))


if __name__ == "__main__":
    sys.exit(main())
