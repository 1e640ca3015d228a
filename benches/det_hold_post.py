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
    supply = rfmeas.span_mean(data, "vdd", start_ns, stop_ns)
    if supply <= 0:
        raise MeasurementError(f"supply {supply:g} V is not positive")
    return float(rfmeas.volts_to_deg(rfmeas.span_mean(data, "test", start_ns, stop_ns), supply))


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
    return rfmeas.run_record("det_hold_post", "det_hold.dat", COLUMNS, measure,
                             parse_arguments(argv))


if __name__ == "__main__":
    sys.exit(main())
