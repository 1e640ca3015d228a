import argparse
import sys

import numpy as np

import rfmeas
from rfmeas import MeasurementError

# LOOPS IN THE DET_STABILITY RECORD
LOOPS = {                      # figure name: (gain column in dB, phase column in deg)
    "pm_limiter_signal_deg": ("sig_db", "sig_deg"),
    "pm_limiter_reference_deg": ("ref_db", "ref_deg"),
    "pm_buffer_deg": ("buffer_db", "buffer_deg"),
}
MIN_LOOP_GAIN_DB = {"pm_buffer_deg": 50.0}   # low-frequency loop gain each loop must show


def parse_arguments(argv):
    parser = argparse.ArgumentParser(description="Figures of the det_stability bench.")
    parser.add_argument("--data", help="wrdata file (default $SIGNOFF_DIR/det_stability.dat)")
    return parser.parse_args(argv)


def read_record(path):
    columns = [name for pair in LOOPS.values() for name in pair]
    return rfmeas.read_wrdata(path, columns, scale="frequency")


def phase_margin(frequency, gain_db, phase_deg):
    """Margin at the last downward unity-gain crossing, and that frequency.

    The phase is unwrapped, so the margin is 180 deg plus the phase there.
    """
    above = gain_db > 0
    falls = np.flatnonzero(above[:-1] & ~above[1:])
    if falls.size == 0:
        raise MeasurementError("the loop gain never falls through 0 dB in the sweep")
    index = falls[-1]
    fraction = gain_db[index] / (gain_db[index] - gain_db[index + 1])
    log_frequency = np.log10(frequency[index]) + fraction * (
        np.log10(frequency[index + 1]) - np.log10(frequency[index]))
    phase = phase_deg[index] + fraction * (phase_deg[index + 1] - phase_deg[index])
    return float(rfmeas.wrap_deg(180.0 + phase)), float(10**log_frequency)


def measure(data):
    figures = {}
    notes = []
    for name, (gain, phase) in LOOPS.items():
        margin, crossing = phase_margin(data["frequency"], data[gain], data[phase])
        figures[name] = margin
        notes.append(f"{name[3:-4]} loop crosses 0 dB at {crossing / 1e6:.4g} MHz")
        floor = MIN_LOOP_GAIN_DB.get(name)
        if floor is not None:
            figures[f"{name[3:-4]}_loop_gain_db"] = float(data[gain][0])
    figures["phase_margin_deg"] = min(figures[name] for name in LOOPS)
    return figures, notes


def main(argv=None):
    arguments = parse_arguments(argv)
    try:
        data = read_record(rfmeas.data_path(arguments.data, "det_stability.dat"))
        figures, notes = measure(data)
        lines = [rfmeas.figure_line(name, value) for name, value in figures.items()]
    except MeasurementError as error:
        print(f"det_stability_post: error: {error}", file=sys.stderr)
        return 1
    for note in notes:
        rfmeas.print_note(note)
    for line in lines:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
