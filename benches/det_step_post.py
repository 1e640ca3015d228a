import sys

import numpy as np

import rfmeas
from rfmeas import MeasurementError

# SCHEDULE OF THE DET_STEP DECK
STEPS = {                     # name: step start, dwell end (ns)
    "up": (10.0, 160.0),
    "down": (160.0, 310.0),
}
SETTLE_NS = 120.0             # the output must be final this long after the step
FINAL_NS = 10.0               # final value: mean over the end of the dwell
BEFORE_NS = 5.0
SLEW_SPAN_NS = 5.0            # slope averaged over this long, so ringing does not count

COLUMNS = ["vdd", "held", "test", "iddh"]


def parse_arguments(argv):
    return rfmeas.record_parser("det_step").parse_args(argv)


def peak_slew(time, signal, start_ns, end_ns):
    """Steepest mean slope over any SLEW_SPAN_NS inside the span, in V/us."""
    grid = np.arange(start_ns, end_ns, 0.05) * 1e-9
    samples = np.interp(grid, time, signal)
    lag = int(round(SLEW_SPAN_NS / 0.05))
    if grid.size <= lag:
        raise MeasurementError(f"span {start_ns:g} to {end_ns:g} ns is shorter than"
                               f" {SLEW_SPAN_NS:g} ns")
    return float(np.max(np.abs(samples[lag:] - samples[:-lag])) / (SLEW_SPAN_NS * 1e-9) * 1e-6)


def measure_step(data, start_ns, end_ns):
    time, test = data["time"], data["test"]
    supply = rfmeas.span_mean(data, "vdd", end_ns - FINAL_NS, end_ns)
    initial = rfmeas.span_mean(data, "test", start_ns - BEFORE_NS, start_ns)
    final = rfmeas.span_mean(data, "test", end_ns - FINAL_NS, end_ns)
    excursion = final - initial
    if abs(excursion) < 0.1:
        raise MeasurementError(f"the output moves only {excursion * 1e3:.1f} mV in the step"
                               f" at {start_ns:g} ns")

    late = (time >= (start_ns + SETTLE_NS) * 1e-9) & (time < end_ns * 1e-9)
    if not np.any(late):
        raise MeasurementError(f"no data from {SETTLE_NS:g} ns after the step at {start_ns:g} ns")
    error = np.max(np.abs(test[late] - final))
    return {
        "slew": peak_slew(time, test, start_ns, end_ns),
        "settle": float(rfmeas.volts_to_deg(error, supply)),
    }


def measure(data):
    steps = {name: measure_step(data, *span) for name, span in STEPS.items()}
    up, down = steps["up"], steps["down"]
    return {
        "step_settle_deg": up["settle"],
        "step_settle_down_deg": down["settle"],
        "slew_up_vus": up["slew"],
        "slew_down_vus": down["slew"],
        "slew_vus": min(up["slew"], down["slew"]),
        "iddh_ma": 1e3 * rfmeas.span_mean(data, "iddh", STEPS["up"][1] - FINAL_NS, STEPS["up"][1]),
    }, []


def main(argv=None):
    return rfmeas.run_record("det_step_post", "det_step.dat", COLUMNS, measure,
                             parse_arguments(argv))


if __name__ == "__main__":
    sys.exit(main())
