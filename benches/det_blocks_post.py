import sys

import numpy as np

import rfmeas
from rfmeas import MeasurementError

# SCHEDULE OF THE DET_BLOCKS DECK
END_NS = 75.0
WINDOW_PERIODS = 12
ENVELOPES = {"rep1": 0.5, "rep2": 1.15, "rep3": 1.8}       # V
AMPLITUDES = {"lim1": 0.24, "lim2": 0.27, "lim3": 0.4, "lim4": 0.6, "lim5": 1.0}  # V peak
XOR_WINDOW_ENDS_NS = (25.0, 50.0, 75.0)                      # 45, 90 and 135 deg steps

COLUMNS = (["ck", "sin1", "xa", "xb", "xf", "vdd"] + list(ENVELOPES)
           + ["lrep1", "lrep2", "lrep3"] + list(AMPLITUDES))


def parse_arguments(argv):
    return rfmeas.record_parser("det_blocks").parse_args(argv)


def phasor(data, name, start):
    value = rfmeas.fundamental(data["time"], data[name], start, WINDOW_PERIODS)
    if abs(value) < 1e-3:
        raise MeasurementError(f"{name} does not toggle in the window at {start * 1e9:.3f} ns")
    return value


def duty_pct(data, name, start):
    """Share of the window above the waveform's own mean, where the limiter trips."""
    grid = rfmeas.window_grid(data["time"], start, WINDOW_PERIODS)
    samples = np.interp(grid, data["time"], data[name])
    return float(np.mean(samples > np.mean(samples)) * 100.0)


def measure(data):
    start = rfmeas.window_ending(END_NS, WINDOW_PERIODS)
    figures = {}

    # REPLICA
    clock = phasor(data, "ck", start)
    duties = {name: duty_pct(data, name, start) for name in ENVELOPES}
    figures["replica_duty_0v5_pct"] = duties["rep1"]
    figures["replica_duty_1v8_pct"] = duties["rep3"]
    figures["replica_duty_err_pct"] = max(abs(duty - 50.0) for duty in duties.values())
    low = rfmeas.phase_deg(phasor(data, "lrep1", start), clock)
    high = rfmeas.phase_deg(phasor(data, "lrep3", start), clock)
    figures["reference_phase_change_deg"] = float(rfmeas.wrap_deg(high - low))

    # LIMITER DELAY AGAINST AMPLITUDE, k/A
    source = phasor(data, "sin1", start)
    names = list(AMPLITUDES)
    delays = np.array([-rfmeas.phase_deg(phasor(data, name, start), source) for name in names])
    delays = delays[0] + rfmeas.wrap_deg(delays - delays[0])
    inverse = 1.0 / np.array([AMPLITUDES[name] for name in names])
    figures["limiter_k_degv"] = float(np.polyfit(inverse, delays, 1)[0])
    figures["limiter_k_low_degv"] = float((delays[0] - delays[1]) / (inverse[0] - inverse[1]))
    figures["limiter_delay_span_deg"] = float(np.ptp(delays))

    # XOR SLOPE FROM THE PHASE STEP
    phases, readings = [], []
    for end in XOR_WINDOW_ENDS_NS:
        window = rfmeas.window_ending(end, WINDOW_PERIODS)
        phases.append(abs(rfmeas.phase_deg(phasor(data, "xa", window), phasor(data, "xb", window))))
        readings.append(rfmeas.reading_deg(data["time"], data["xf"], data["vdd"], window,
                                           WINDOW_PERIODS))
    if phases[2] - phases[0] < 45.0:
        raise MeasurementError(f"the XOR phase step spans only {phases[2] - phases[0]:.1f} deg")
    figures["xor_slope"] = (readings[2] - readings[0]) / (phases[2] - phases[0])
    figures["xor_slope_low"] = (readings[1] - readings[0]) / (phases[1] - phases[0])
    figures["xor_slope_high"] = (readings[2] - readings[1]) / (phases[2] - phases[1])
    figures["xor_offset_deg"] = readings[1] - phases[1]
    return figures, []


def main(argv=None):
    arguments = parse_arguments(argv)

    def read():
        return rfmeas.read_wrdata(rfmeas.data_path(arguments.data, "det_blocks.dat"), COLUMNS)

    return rfmeas.report("det_blocks_post", read, measure)


if __name__ == "__main__":
    sys.exit(main())
