import sys

import numpy as np

import rfmeas
from rfmeas import MeasurementError

# SCHEDULE OF THE DET_START DECK
ENVELOPE = 0.5                # V, all through the run
FINAL_END_NS = 350.0          # the final reading is the last WINDOW_PERIODS periods
STEADY_NS = 40.0              # the reading must already be final this long before the end
WINDOW_PERIODS = 12
BAND_DEG = 0.5

COLUMNS = ["rfin_src", "rfout", "vdd", "test", "det_en", "xor_sig", "xor_ref"]


def parse_arguments(argv):
    return rfmeas.argument_parser("det_start").parse_args(argv)


def enable_time(time, det_en, vdd):
    above = np.flatnonzero(det_en > 0.5 * vdd)
    if above.size == 0 or above[0] == 0:
        raise MeasurementError("det_en does not rise during the run")
    index = above[0]
    fraction = (0.5 * vdd - det_en[index - 1]) / (det_en[index] - det_en[index - 1])
    return time[index - 1] + fraction * (time[index] - time[index - 1])


def measure(data, arguments):
    time = data["time"]
    start = rfmeas.window_ending(FINAL_END_NS, WINDOW_PERIODS)
    vdd = rfmeas.window_mean(time, data["vdd"], start, WINDOW_PERIODS)
    output = rfmeas.fundamental(time, data["rfout"], start, WINDOW_PERIODS)

    enabled = enable_time(time, data["det_en"], vdd)
    final = rfmeas.reading_deg(time, data["test"], data["vdd"], start, WINDOW_PERIODS)
    reading = rfmeas.volts_to_deg(data["test"], vdd)
    outside = np.flatnonzero((time > enabled) & (np.abs(reading - final) > BAND_DEG))

    figures = {"final_reading_deg": final}
    notes = []
    note = rfmeas.amplitude_gate(
        abs(output), rfmeas.expected_amplitude(arguments.expect_amp_1v8, ENVELOPE))
    if note:
        notes.append(f"final window: {note}")
    # A detector that never toggles also settles, so its final reading must be real.
    try:
        signal, reference = rfmeas.xor_inputs(data, start, WINDOW_PERIODS, "in the final window")
        mismatch = rfmeas.reading_mismatch(final, signal, reference)
    except MeasurementError as error:
        mismatch = str(error)
    if mismatch:
        notes.append(mismatch)
    if outside.size and time[outside[-1]] > (FINAL_END_NS - STEADY_NS) * 1e-9:
        notes.append(f"the reading is still moving {STEADY_NS:g} ns before the end of the run")
    if notes:
        notes.append("startup_ns is not printed")
    else:
        settled = time[outside[-1]] if outside.size else enabled
        figures["startup_ns"] = (settled - enabled) * 1e9
    return figures, notes


def main(argv=None):
    return rfmeas.run_post("det_start_post", "det_start.dat", COLUMNS, measure,
                           parse_arguments(argv))


if __name__ == "__main__":
    sys.exit(main())
