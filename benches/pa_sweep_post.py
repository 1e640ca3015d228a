import sys

import numpy as np

import rfmeas
from rfmeas import MeasurementError

LEVELS = "0.0,0.5,0.6,0.7,0.8,0.9,1.0,1.1,1.2,1.3,1.4,1.5,1.6,1.7,1.8"
DWELL_NS = 10.0
START_NS = 0.0
WINDOW_PERIODS = 12
VENV_TOLERANCE_MV = 30.0
REFERENCE_LEVEL = 1.8
LOW_LEVEL = 0.5

COLUMNS = ["rfin_src", "rfout", "venv", "ienv", "vdd", "idd", "vddh", "iddh",
           "drain", "x", "vg2", "g1"]


def level_tag(level):
    text = f"{level:.2f}".rstrip("0")
    if text.endswith("."):
        text += "0"
    return text.replace(".", "v")


def parse_levels(text):
    try:
        levels = [round(float(item), 6) for item in text.split(",")]
    except ValueError:
        raise MeasurementError(f"--levels {text!r} is not a list of numbers") from None
    for required in (LOW_LEVEL, REFERENCE_LEVEL):
        if required not in levels:
            raise MeasurementError(f"--levels must contain {required} V")
    if any(level < 0 for level in levels) or len(set(levels)) != len(levels):
        raise MeasurementError("--levels must be distinct and not negative")
    return levels


def parse_arguments(argv):
    parser = rfmeas.argument_parser("pa_sweep")
    parser.add_argument("--levels", default=LEVELS,
                        help="envelope levels in V, one dwell each, in order")
    parser.add_argument("--dwell-ns", type=float, default=DWELL_NS)
    parser.add_argument("--start-ns", type=float, default=START_NS,
                        help="start of the first dwell")
    parser.add_argument("--window-periods", type=int, default=WINDOW_PERIODS,
                        help="carrier periods measured at the end of each dwell")
    parser.add_argument("--venv-tolerance-mv", type=float, default=VENV_TOLERANCE_MV)
    parser.add_argument("--gate-db", type=float, default=rfmeas.GATE_DB,
                        help="largest output amplitude error of a window that is measured")
    parser.add_argument("--own-reference-db", type=float,
                        help="gate the 1.8 V window this far from --expect-amp-1v8 and every"
                             " other window against the run's own 1.8 V amplitude")
    return parser.parse_args(argv)


# PER-WINDOW MEASUREMENTS

def measure_window(data, level, start, arguments, expect_amp_1v8, gate_db=rfmeas.GATE_DB):
    time = data["time"]
    periods = arguments.window_periods
    window = {"level": level, "start": start}

    reference, output = rfmeas.drive_and_output(data, level, start, periods,
                                                arguments.venv_tolerance_mv)
    window["amplitude"] = abs(output)
    window["phase"] = rfmeas.phase_deg(output, reference)

    if level == 0:
        window["note"] = None
        return window
    expected = rfmeas.expected_amplitude(expect_amp_1v8, level)
    window["note"] = rfmeas.amplitude_gate(abs(output), expected, gate_db)

    pout = rfmeas.sine_power(abs(output))
    pdc = rfmeas.window_mean(time, data["venv"] * data["ienv"], start, periods)
    if window["note"] is None and pdc <= 0:
        raise MeasurementError(
            f"envelope power {pdc:g} W at {level:g} V is not positive (sign of ienv?)")
    window["pout"] = pout
    window["pdc"] = pdc
    window["vgd_peak"] = rfmeas.window_peak(time, data["drain"] - data["vg2"], start, periods)
    window["x_peak"] = rfmeas.window_peak(time, data["x"], start, periods)
    return window


def reference_diagnostics(data, start, periods):
    time = data["time"]
    total = (data["venv"] * data["ienv"] + data["vdd"] * data["idd"]
             + data["vddh"] * data["iddh"])
    figures = {
        "ptotal_mw": 1e3 * rfmeas.window_mean(time, total, start, periods),
        "vg2_ripple_mv": 1e3 * rfmeas.window_peak_to_peak(time, data["vg2"], start, periods),
    }

    # The switch current peaks where node X is highest while M1 is on. X is higher
    # still while M1 is off and during its gate edges, so the search is limited to
    # the top tenth of the gate swing, where M1 is fully on.
    inside = rfmeas.window_mask(time, start, periods)
    gate = data["g1"][inside]
    if np.max(gate) <= 0:
        raise MeasurementError("g1 never rises in the 1.8 V window")
    on = np.flatnonzero(gate > 0.9 * np.max(gate))
    peak = on[np.argmax(data["x"][inside][on])]
    x = data["x"][inside][peak]
    figures["m2_vgs_peak_v"] = data["vg2"][inside][peak] - x
    figures["m2_vds_peak_v"] = data["drain"][inside][peak] - x

    figures["turnon_share_pct"] = turn_on_share_pct(data, start, periods)
    figures.update(harmonics_dbc(data, start, periods, REFERENCE_LEVEL))
    return figures


def harmonics_dbc(data, start, periods, level):
    """Second and third harmonic at RFOUT against its fundamental, named by level
    (h2_dbc at 1.8 V, h2_0v5_dbc elsewhere)."""
    time = data["time"]
    output = rfmeas.fundamental(time, data["rfout"], start, periods)
    suffix = "" if level == REFERENCE_LEVEL else f"_{level_tag(level)}"
    figures = {}
    for order in (2, 3):
        harmonic = rfmeas.fundamental(time, data["rfout"], start, order * periods,
                                      f0=order * rfmeas.F0)
        if harmonic == 0:
            raise MeasurementError(f"no harmonic {order} at rfout in the {level:g} V window")
        figures[f"h{order}{suffix}_dbc"] = 20.0 * np.log10(abs(harmonic) / abs(output))
    return figures


def turn_on_share_pct(data, start, periods):
    """Drain voltage where M1's gate rises through half its swing, as a share of the
    drain peak, averaged over the window."""
    time = data["time"]
    inside = rfmeas.window_mask(time, start, periods)
    instants = time[inside]
    gate = data["g1"][inside]
    level = 0.5 * (np.max(gate) + np.min(gate))
    rising = np.flatnonzero((gate[:-1] < level) & (gate[1:] >= level))
    if rising.size == 0:
        raise MeasurementError("g1 does not rise through half its swing in the 1.8 V window")
    crossings = instants[rising] + (level - gate[rising]) * (
        instants[rising + 1] - instants[rising]) / (gate[rising + 1] - gate[rising])
    peak = rfmeas.window_peak(time, data["drain"], start, periods)
    if peak <= 0:
        raise MeasurementError(f"drain peak {peak:g} V in the 1.8 V window is not positive")
    return 100.0 * float(np.mean(np.interp(crossings, time, data["drain"]))) / peak


# SWEEP

def measure(data, arguments):
    levels = parse_levels(arguments.levels)
    dwell = arguments.dwell_ns * 1e-9
    span = arguments.window_periods / rfmeas.F0
    if arguments.window_periods < 1 or span > dwell:
        raise MeasurementError(
            f"{arguments.window_periods} carrier periods do not fit"
            f" in a {arguments.dwell_ns:g} ns dwell")

    starts = {level: arguments.start_ns * 1e-9 + (index + 1) * dwell - span
              for index, level in enumerate(levels)}
    windows = {}
    expect_amp_1v8 = arguments.expect_amp_1v8
    # A bias that lowers the whole output is judged against its own 1.8 V point,
    # which must still be within the wider gate of the nominal output.
    if arguments.gate_db <= 0:
        raise MeasurementError("--gate-db must be positive")
    if arguments.own_reference_db is not None:
        if arguments.own_reference_db <= 0:
            raise MeasurementError("--own-reference-db must be positive")
        top = measure_window(data, REFERENCE_LEVEL, starts[REFERENCE_LEVEL], arguments,
                             expect_amp_1v8, arguments.own_reference_db)
        windows[REFERENCE_LEVEL] = top
        if top["note"] is None:
            expect_amp_1v8 = top["amplitude"]
    for level in levels:
        if level not in windows:
            windows[level] = measure_window(data, level, starts[level], arguments,
                                            expect_amp_1v8, arguments.gate_db)

    active = [windows[level] for level in levels if level > 0]
    low = windows[LOW_LEVEL]
    top = windows[REFERENCE_LEVEL]
    notes = [f"{window['level']:g} V window at {window['start'] * 1e9:.3f} ns: {window['note']},"
             " so its figures are not printed"
             for window in active if window["note"]]
    all_running = not notes
    figures = {}

    # Specification figures
    if top["note"] is None:
        figures["pout_1v8_dbm"] = rfmeas.dbm(top["pout"])
        figures["de_1v8_pct"] = 100.0 * top["pout"] / top["pdc"]
    if low["note"] is None:
        figures["de_0v5_pct"] = 100.0 * low["pout"] / low["pdc"]
        figures.update(harmonics_dbc(data, low["start"], arguments.window_periods, LOW_LEVEL))
    if all_running:
        figures["phase_spread_deg"] = rfmeas.phase_spread_deg(
            [window["phase"] for window in active])
        figures["amp_err_db"] = max(
            abs(amplitude_error_db(window, top)) for window in active if window is not top)
        figures["vgd_m2_peak_v"] = max(window["vgd_peak"] for window in active)
        figures["x_peak_v"] = max(window["x_peak"] for window in active)
    else:
        notes.append("phase_spread_deg, amp_err_db, vgd_m2_peak_v and x_peak_v need every window"
                     f" from {LOW_LEVEL:g} to {REFERENCE_LEVEL:g} V and are not printed")
    if top["note"] is None:
        diagnostics = reference_diagnostics(data, top["start"], arguments.window_periods)
        figures["ptotal_mw"] = diagnostics.pop("ptotal_mw")
    else:
        diagnostics = {}

    # Diagnostics
    if 0 in windows and low["note"] is None:
        figures["feedthrough_db"] = 20.0 * np.log10(windows[0]["amplitude"] / low["amplitude"])
    figures.update(diagnostics)

    # Per level
    for window in active:
        if window["note"]:
            continue
        tag = level_tag(window["level"])
        figures.setdefault(f"pout_{tag}_dbm", rfmeas.dbm(window["pout"]))
        figures.setdefault(f"de_{tag}_pct", 100.0 * window["pout"] / window["pdc"])
        figures[f"phase_{tag}_deg"] = window["phase"]
        if window is not top and top["note"] is None:
            figures[f"amp_err_{tag}_db"] = amplitude_error_db(window, top)

    return figures, notes


def amplitude_error_db(window, top):
    measured = 20.0 * np.log10(window["amplitude"] / top["amplitude"])
    ideal = 20.0 * np.log10(window["level"] / top["level"])
    return measured - ideal


def main(argv=None):
    return rfmeas.run_post("pa_sweep_post", "pa_sweep.dat", COLUMNS, measure,
                           parse_arguments(argv))


if __name__ == "__main__":
    sys.exit(main())
