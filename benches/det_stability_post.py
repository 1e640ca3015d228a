import sys

import numpy as np

import rfmeas

# LOOPS IN THE DET_STABILITY RECORD
MARGIN_LOOPS = {                   # loop name: (gain column in dB, phase column in deg)
    "limiter_signal": ("sig_db", "sig_deg"),
    "limiter_reference": ("ref_db", "ref_deg"),
    "buffer_low": ("buflow_db", "buflow_deg"),
    "buffer_mid": ("bufmid_db", "bufmid_deg"),
    "buffer_high": ("bufhigh_db", "bufhigh_deg"),
}
BUFFER_LOOPS = ("buffer_low", "buffer_mid", "buffer_high")
BOUNDED_LOOPS = {"hold": ("hold_db", "hold_deg")}   # loops that must stay below 0 dB
LOW_PHASE_LIMIT_DEG = 45.0         # a negative-feedback return ratio starts this close to 0 deg


def parse_arguments(argv):
    return rfmeas.record_parser("det_stability").parse_args(argv)


def read_record(path):
    columns = [name for loops in (MARGIN_LOOPS, BOUNDED_LOOPS)
               for pair in loops.values() for name in pair]
    return rfmeas.read_wrdata(path, columns, scale="frequency")


def continuous_phase(phase_deg):
    """Unwrapped phase, shifted by whole turns so that it starts within +-180 deg."""
    phase = np.degrees(np.unwrap(np.radians(phase_deg)))
    return phase - 360.0 * np.round(phase[0] / 360.0)


def phase_margin(frequency, gain_db, phase_deg):
    """Least margin over the downward 0 dB crossings, and its frequency.

    Returns None, with the reason, where no margin can be read: the return
    ratio must start as negative feedback above 0 dB, or the break has left
    another loop closed around it, and it must fall through 0 dB in the sweep.
    """
    phase = continuous_phase(phase_deg)
    if gain_db[0] <= 0 or abs(phase[0]) > LOW_PHASE_LIMIT_DEG:
        return None, (f"return ratio {gain_db[0]:.3g} dB at {phase[0]:.4g} deg at"
                      f" {frequency[0]:.4g} Hz does not start as negative feedback above 0 dB")
    above = gain_db > 0
    falls = np.flatnonzero(above[:-1] & ~above[1:])
    if falls.size == 0:
        return None, "return ratio never falls through 0 dB in the sweep"
    margins = []
    for index in falls:
        fraction = gain_db[index] / (gain_db[index] - gain_db[index + 1])
        log_frequency = np.log10(frequency[index]) + fraction * (
            np.log10(frequency[index + 1]) - np.log10(frequency[index]))
        crossing_phase = phase[index] + fraction * (phase[index + 1] - phase[index])
        margins.append((180.0 + crossing_phase, 10**log_frequency))
    return min(margins), None


def measure(data):
    figures = {}
    notes = []
    complete = True
    frequency = data["frequency"]

    for name, (gain, phase) in MARGIN_LOOPS.items():
        figures[f"{name}_loop_gain_db"] = float(data[gain][0])
        result, reason = phase_margin(frequency, data[gain], data[phase])
        if result is None:
            notes.append(f"{name}: {reason}, so no margin is read")
            complete = False
            continue
        margin, crossing = result
        figures[f"pm_{name}_deg"] = float(margin)
        notes.append(f"{name} loop crosses 0 dB at {crossing / 1e6:.4g} MHz")

    buffer_margins = [figures.get(f"pm_{name}_deg") for name in BUFFER_LOOPS]
    if None not in buffer_margins:
        figures["pm_buffer_deg"] = min(buffer_margins)
    figures["buffer_loop_gain_db"] = min(figures[f"{name}_loop_gain_db"] for name in BUFFER_LOOPS)

    for name, (gain, _) in BOUNDED_LOOPS.items():
        peak = float(np.max(data[gain]))
        figures[f"{name}_loop_peak_db"] = peak
        if peak >= 0:
            notes.append(f"{name} loop reaches {peak:.3g} dB, where it must stay below 0 dB")
            complete = False

    if complete:
        figures["phase_margin_deg"] = min(figures[f"pm_{name}_deg"] for name in MARGIN_LOOPS)
    else:
        notes.append("phase_margin_deg is not printed while a loop is unread")
    return figures, notes


def main(argv=None):
    arguments = parse_arguments(argv)

    def read():
        return read_record(rfmeas.data_path(arguments.data, "det_stability.dat"))

    return rfmeas.report("det_stability_post", read, measure)


if __name__ == "__main__":
    sys.exit(main())
