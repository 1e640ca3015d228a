import sys

import numpy as np

import rfmeas
from rfmeas import MeasurementError

# SCHEDULE OF THE DET_BLOCKS DECK
# Each window is the last WINDOW_PERIODS carrier periods before its end time (ns).
WINDOW_PERIODS = 12
VENV_TOLERANCE_MV = 30.0
STATES = [(0.5, 16.0), (1.8, 40.0)]          # envelope (V), window end
STEPS = [(150.0, 15.5, 20.5), (180.0, 25.5, 30.5), (210.0, 35.5, 40.0)]  # centre, -3 and +3 deg
STEP_WINDOW_PERIODS = 8   # the phase steps dwell 5 ns
PAIRING_END_NS = 40.0
PAIRS = 4

# Level sweep, in carrier periods: dwell k starts at FIRST + DWELL k and is
# measured over its last MEASURE periods.
SWEEP_CHANNELS = "abcd"
SWEEP_NODES = ("source", "pad", "input", "output")
SWEEP_FIRST_PERIOD = 6
SWEEP_DWELL_PERIODS = 13
SWEEP_MEASURE_PERIODS = 5
SWEEP_DWELLS = 7
SETTLE_PERIODS = 2             # the first and the last periods compared in a dwell
SETTLE_LIMIT_DEG = 0.1
FLOOR_INPUT_V = 0.02           # limiter input at which it must limit
STATE_RATIO = 3.6              # the replica's amplitude ratio between the states
CHANNEL_GAP = 10 ** (2 / 20)   # two channels 2 dB apart

COLUMNS = (["rfin_src", "rfout", "venv", "vdd", "sig", "ref", "macro_rise", "macro_fall",
            "ca", "cb", "rise", "fall"]
           + [f"{edge}{index}" for index in range(1, PAIRS + 1) for edge in ("rise", "fall")]
           + ["rep", "rep_off", "vdd_side"]
           + [f"sweep_{node}_{channel}" for channel in SWEEP_CHANNELS for node in SWEEP_NODES])


def parse_arguments(argv):
    return rfmeas.argument_parser("det_blocks").parse_args(argv)


def window(end_ns, periods=WINDOW_PERIODS):
    return rfmeas.window_ending(end_ns, periods)


def phasor(data, name, start, periods=WINDOW_PERIODS):
    value = rfmeas.fundamental(data["time"], data[name], start, periods)
    if abs(value) < 1e-3:
        raise MeasurementError(f"{name} does not toggle in the window at {start * 1e9:.3f} ns")
    return value


def duty_pct(data, name, start, periods=WINDOW_PERIODS, supply_name="vdd"):
    return rfmeas.duty_pct(data["time"], data[name], data[supply_name], start, periods)


def comparator_reading(data, rise, fall, start, periods=WINDOW_PERIODS):
    """Reading in degrees of a comparator's two outputs, by the detector's law."""
    time = data["time"]
    supply = rfmeas.window_mean(time, data["vdd"], start, periods)
    mean = 0.5 * (rfmeas.window_mean(time, data[rise], start, periods)
                  + rfmeas.window_mean(time, data[fall], start, periods))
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
    replica = phasor(data, "rep", start)
    return {
        "signal_channel": rfmeas.phase_deg(signal, output),
        "reference_channel": rfmeas.phase_deg(reference, drive),
        "detector_phase": detector_phase,
        "tap": abs(output),
        "replica": replica,
        "replica_phase": rfmeas.phase_deg(replica, drive),
        "replica_off": abs(rfmeas.fundamental(data["time"], data["rep_off"], start,
                                              WINDOW_PERIODS)),
        "offset": comparator_reading(data, "macro_rise", "macro_fall", start) - detector_phase,
        "duty": {"sig": duty_pct(data, "sig", start), "ref": duty_pct(data, "ref", start)},
        "note": rfmeas.amplitude_gate(abs(output),
                                      rfmeas.expected_amplitude(expect_amp_1v8, level)),
    }


def channel_figures(data, expect_amp_1v8, curve):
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
        "operating_phase_deg": farthest([low["detector_phase"], high["detector_phase"]], 180.0),
        "replica_change_deg": abs(float(rfmeas.wrap_deg(high["replica_phase"]
                                                        - low["replica_phase"]))),
        "replica_ratio": abs(high["replica"]) / abs(low["replica"]),
        "replica_feedthrough_pct": 100.0 * low["replica_off"] / abs(low["replica"]),
    }
    figures.update(duties)
    figures.update(tap_figures(curve, low["tap"], high["tap"]))
    return figures, []


# LEVEL SWEEP

def sweep_start(index):
    end = SWEEP_FIRST_PERIOD + SWEEP_DWELL_PERIODS * (index + 1)
    return (end - SWEEP_MEASURE_PERIODS) / rfmeas.F0


def measure_dwell(data, channel, index):
    time = data["time"]
    start = sweep_start(index)

    def phasor_of(node, begin=start, periods=SWEEP_MEASURE_PERIODS):
        return rfmeas.fundamental(time, data[f"sweep_{node}_{channel}"], begin, periods)

    def phase_of(begin, periods):
        return rfmeas.phase_deg(phasor_of("output", begin, periods),
                                phasor_of("source", begin, periods))

    where = f"sweep channel {channel}, dwell {index}"
    source, output = phasor_of("source"), phasor_of("output")
    if abs(source) < 1e-3:
        raise MeasurementError(f"no source sine in {where}")
    if abs(output) < 1e-3:
        raise MeasurementError(f"the limiter does not toggle in {where}")

    # settling, first periods of the window against the last
    late_start = start + (SWEEP_MEASURE_PERIODS - SETTLE_PERIODS) / rfmeas.F0
    settle = float(rfmeas.wrap_deg(phase_of(late_start, SETTLE_PERIODS)
                                   - phase_of(start, SETTLE_PERIODS)))
    supply = rfmeas.window_mean(time, data["vdd_side"], start, SWEEP_MEASURE_PERIODS)
    return {
        "name": f"{channel}{index}",
        "pad": abs(phasor_of("pad")),
        "input": abs(phasor_of("input")),
        "phase": rfmeas.phase_deg(output, source),
        "fraction": abs(output) / (2.0 / np.pi * supply),
        "duty": duty_pct(data, f"sweep_output_{channel}", start, SWEEP_MEASURE_PERIODS,
                         "vdd_side"),
        "settle": abs(settle),
    }


def sweep_curve(data):
    """Every dwell of the sweep, in order of amplitude at the pad input, with the
    phase unwrapped along that order."""
    dwells = []
    for channel in SWEEP_CHANNELS:
        own = [measure_dwell(data, channel, index) for index in range(SWEEP_DWELLS)]
        if any(later["pad"] <= earlier["pad"] for earlier, later in zip(own, own[1:])):
            raise MeasurementError(f"the amplitude of sweep channel {channel} does not rise"
                                   " from dwell to dwell (deck and schedule disagree)")
        dwells.extend(own)
    dwells.sort(key=lambda dwell: dwell["pad"])

    pad_db = 20.0 * np.log10([dwell["pad"] for dwell in dwells])
    input_db = 20.0 * np.log10([dwell["input"] for dwell in dwells])
    if np.any(np.diff(pad_db) <= 0) or np.any(np.diff(input_db) <= 0):
        raise MeasurementError("the sweep's amplitudes at the pad and at the limiter input"
                               " do not rise together from dwell to dwell")
    phase = np.degrees(np.unwrap(np.radians([dwell["phase"] for dwell in dwells])))
    return {"dwells": dwells, "pad_db": pad_db, "input_db": input_db, "phase": phase,
            "fraction": np.array([dwell["fraction"] for dwell in dwells])}


def interpolate(scale_db, values, level, what):
    """Value at level (V) from values against scale_db, never extrapolated."""
    point = 20.0 * np.log10(level)
    if not scale_db[0] <= point <= scale_db[-1]:
        raise MeasurementError(f"{what} at {level:.4g} V lies outside the sweep's"
                               f" {10 ** (scale_db[0] / 20):.4g} to"
                               f" {10 ** (scale_db[-1] / 20):.4g} V")
    return float(np.interp(point, scale_db, values))


def sweep_figures(curve):
    figures, notes = {}, []
    dwells = sorted(curve["dwells"], key=lambda dwell: dwell["name"])
    phases = dict(zip((dwell["name"] for dwell in curve["dwells"]), curve["phase"]))
    for dwell in dwells:
        figures[f"sweep_{dwell['name']}_phase_deg"] = phases[dwell["name"]]
        figures[f"sweep_{dwell['name']}_pad_v"] = dwell["pad"]

    figures["limiter_20mv_fraction"] = interpolate(curve["input_db"], curve["fraction"],
                                                   FLOOR_INPUT_V, "the limiter input")
    figures["pad_20mv_v"] = 10 ** (interpolate(curve["input_db"], curve["pad_db"],
                                               FLOOR_INPUT_V, "the limiter input") / 20)

    # The lowest dwells hold the limiters' start-up and are used by no figure.
    used = [dwell for dwell in dwells if dwell["input"] >= FLOOR_INPUT_V / CHANNEL_GAP]
    worst = max(used, key=lambda dwell: dwell["settle"])
    figures["sweep_settle_deg"] = worst["settle"]
    if worst["settle"] > SETTLE_LIMIT_DEG:
        notes.append(f"sweep dwell {worst['name']} moves {worst['settle']:.3f} deg across its"
                     f" window (more than {SETTLE_LIMIT_DEG:g}), so its phase is not settled")
    limiting = [dwell["duty"] for dwell in dwells if dwell["input"] >= FLOOR_INPUT_V]
    if limiting:
        figures["sweep_duty_pct"] = farthest(limiting, 50.0)
    return figures, notes


def tap_figures(curve, tap_0v5, tap_1v8):
    """Limiter rows at the corner's own RFOUT levels, from the sweep."""
    def phase(level, what):
        return interpolate(curve["pad_db"], curve["phase"], level, what)

    def change(low, what):
        return phase(STATE_RATIO * low, what) - phase(low, what)

    ratio = tap_1v8 / tap_0v5
    ratio_db = 20.0 * np.log10(ratio)
    if ratio_db <= 0:
        raise MeasurementError(f"RFOUT falls from 0.5 to 1.8 V ({tap_0v5:.4g} to"
                               f" {tap_1v8:.4g} V)")
    centre = change(tap_0v5, "the tap level")
    up = change(tap_0v5 * CHANNEL_GAP, "the tap level 2 dB up") - centre
    down = change(tap_0v5 / CHANNEL_GAP, "the tap level 2 dB down") - centre
    slope = abs(phase(ratio * tap_0v5, "the 1.8 V tap level") - phase(tap_0v5, "the tap level"))

    # local slope over the dwells that bracket the levels above
    low_db = 20.0 * np.log10(tap_0v5 / CHANNEL_GAP)
    high_db = 20.0 * np.log10(tap_0v5 * max(STATE_RATIO * CHANNEL_GAP, ratio))
    scale, values = curve["pad_db"], curve["phase"]
    used = (scale[1:] > low_db) & (scale[:-1] < high_db)
    local = np.abs(np.diff(values) / np.diff(scale))[used]
    return {
        "rfout_0v5_v": tap_0v5,
        "rfout_1v8_v": tap_1v8,
        "rfout_ratio": ratio,
        "limiter_change_deg": centre,
        "limiter_2db_up_deg": up,
        "limiter_2db_down_deg": down,
        "limiter_2db_diff_deg": max(abs(up), abs(down)),
        "limiter_slope_deg_db": slope / ratio_db,
        "limiter_local_slope_deg_db": float(np.max(local)),
    }


# COMPARATOR

def slope_figures(data):
    figures = {}
    slopes = []
    for centre, low_end, high_end in STEPS:
        points = []
        for end in (low_end, high_end):
            start = window(end, STEP_WINDOW_PERIODS)
            phase = rfmeas.detector_phase_deg(phasor(data, "ca", start, STEP_WINDOW_PERIODS),
                                              phasor(data, "cb", start, STEP_WINDOW_PERIODS))
            points.append((phase, comparator_reading(data, "rise", "fall", start,
                                                     STEP_WINDOW_PERIODS)))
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
    curve = sweep_curve(data)
    figures, notes = channel_figures(data, arguments.expect_amp_1v8, curve)
    figures.update(slope_figures(data))
    figures.update(pairing_figures(data))
    sweep, sweep_notes = sweep_figures(curve)
    figures.update(sweep)
    return figures, notes + sweep_notes


def main(argv=None):
    return rfmeas.run_post("det_blocks_post", "det_blocks.dat", COLUMNS, measure,
                           parse_arguments(argv))


if __name__ == "__main__":
    sys.exit(main())
