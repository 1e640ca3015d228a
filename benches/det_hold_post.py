import sys

import numpy as np

import rfmeas
from rfmeas import MeasurementError

# SCHEDULE OF THE DET_HOLD DECK
HOLD_NS = 300.0               # hold asserted (source edge)
BEFORE_NS = (290.0, 298.0)     # reading averaged here, the XOR still running
HELD_NS = 1.0e6               # reading taken this long after the hold edge
SETTLED_NS = 2000.0           # the buffer has followed the held node by then
AVERAGE_NS = 5.0              # averaging span of each reading
COLUMNS = ["vdd", "test", "hold"]


def parse_arguments(argv):
    return rfmeas.record_parser("det_hold").parse_args(argv)


def reading_at(data, start_ns, stop_ns):
    """Mean test-pin reading in degrees over a span, from the simulator points."""
    time = data["time"]
    if start_ns * 1e-9 < time[0] or stop_ns * 1e-9 > time[-1]:
        raise MeasurementError(
            f"span {start_ns:g} to {stop_ns:g} ns lies outside the data"
            f" ({time[0] * 1e9:.4g} to {time[-1] * 1e9:.4g} ns)")
    grid = np.linspace(start_ns, stop_ns, 201) * 1e-9
    supply = np.mean(np.interp(grid, time, data["vdd"]))
    if supply <= 0:
        raise MeasurementError(f"supply {supply:g} V is not positive")
    return float(rfmeas.volts_to_deg(np.mean(np.interp(grid, time, data["test"])), supply))


def measure(data):
    held_high = data["hold"] > 0.5 * np.max(data["vdd"])
    if not held_high[-1] or held_high[0]:
        raise MeasurementError("hold does not rise once during the run")
    before = reading_at(data, *BEFORE_NS)
    settled = reading_at(data, HOLD_NS + SETTLED_NS, HOLD_NS + SETTLED_NS + AVERAGE_NS)
    end = HOLD_NS + HELD_NS
    late = reading_at(data, end - AVERAGE_NS, end)
    figures = {
        "reading_before_deg": before,
        "hold_step_deg": settled - before,
        "droop_deg": abs(late - settled),
    }
    return figures, []


def main(argv=None):
    arguments = parse_arguments(argv)

    def read():
        return rfmeas.read_wrdata(rfmeas.data_path(arguments.data, "det_hold.dat"), COLUMNS)

    return rfmeas.report("det_hold_post", read, measure)


if __name__ == "__main__":
    sys.exit(main())
