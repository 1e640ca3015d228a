import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

F0 = 2.44e9                 # carrier, Hz
LOAD_OHM = 50.0
GATE_DB = 3.0               # allowed output amplitude error before a window is discarded
EXPECT_AMP_1V8 = 1.18       # RFOUT peak at a 1.8 V envelope, V (11.4 dBm at tt)
POINTS_PER_PERIOD = 400     # uniform resampling grid
MIN_POINTS_PER_PERIOD = 20  # coarsest simulator output accepted in a window
READING_TOLERANCE_DEG = 20.0  # detector reading against the phase it reads
DEG_PER_SUPPLY = 360.0      # detector law, degrees of reading for V(TEST) = VDD


class MeasurementError(Exception):
    pass


# READING WRDATA FILES

def read_wrdata(path, names, min_rows=2, scale="time"):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict of arrays keyed by column name, with the scale ("time", or
    "frequency" for an AC record) always present.
    """
    try:
        with open(path) as stream:
            lines = stream.read().splitlines()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error.strerror}") from None

    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise MeasurementError(f"{path} is empty")

    header = lines[0].split()
    if _is_number(header[0]):
        raise MeasurementError(f"{path} has no header line (the deck must set wr_vecnames)")
    if header[0] != scale:
        raise MeasurementError(f"{path}: first column is {header[0]!r}, expected {scale!r}")
    if scale in header[1:]:
        raise MeasurementError(f"{path}: {scale} column repeated (the deck must set wr_singlescale)")
    repeated = sorted({name for name in header if header.count(name) > 1})
    if repeated:
        raise MeasurementError(f"{path}: column {', '.join(repeated)} appears more than once")
    missing = [name for name in names if name not in header]
    if missing:
        raise MeasurementError(
            f"{path}: missing column {', '.join(missing)} (found {' '.join(header)})")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise MeasurementError(
                f"{path} line {number}: {len(fields)} fields, expected {len(header)}"
                " (truncated or garbled row)")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            bad = next(field for field in fields if not _is_number(field))
            raise MeasurementError(f"{path} line {number}: {bad!r} is not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasurementError(f"{path} line {number}: value is not finite")
        rows.append(values)

    if len(rows) < min_rows:
        raise MeasurementError(f"{path}: {len(rows)} data rows, at least {min_rows} needed")

    table = np.array(rows)
    time = table[:, 0]
    steps = np.diff(time)
    if np.any(steps <= 0):
        index = int(np.flatnonzero(steps <= 0)[0]) + 1
        raise MeasurementError(
            f"{path} line {index + 2}: {scale} {time[index]:.7e} does not increase"
            f" (previous {time[index - 1]:.7e})")

    return {name: table[:, column] for column, name in enumerate(header)}


def read_rows(path, count):
    """Rows of exactly count finite numbers, skipping blank and '#' lines, as an
    array of shape (rows, count)."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error.strerror}") from None
    rows = []
    for number, line in enumerate(lines, start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        try:
            values = [float(field) for field in line.split()]
        except ValueError:
            values = []
        if len(values) != count or not all(math.isfinite(value) for value in values):
            raise MeasurementError(f"{path} line {number}: expected {count} numbers,"
                                   f" found {line.strip()!r}")
        rows.append(values)
    return np.array(rows, dtype=float).reshape(-1, count)


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


# WINDOWS OF WHOLE CARRIER PERIODS

def window_stop(time, start, periods, f0=F0):
    """End of a window of whole periods, checked against the data."""
    stop = start + periods / f0
    slack = 1e-6 / f0
    if start < time[0] - slack or stop > time[-1] + slack:
        raise MeasurementError(
            f"window {start * 1e9:.4f} to {stop * 1e9:.4f} ns lies outside the data"
            f" ({time[0] * 1e9:.4f} to {time[-1] * 1e9:.4f} ns)")

    inside = np.count_nonzero((time >= start) & (time <= stop))
    if inside < MIN_POINTS_PER_PERIOD * periods:
        raise MeasurementError(
            f"window {start * 1e9:.4f} to {stop * 1e9:.4f} ns holds {inside} samples,"
            f" fewer than {MIN_POINTS_PER_PERIOD} a carrier period")
    return stop


def window_ending(end_ns, periods, f0=F0):
    """Start time of the window of whole periods that ends at end_ns."""
    return end_ns * 1e-9 - periods / f0


def window_grid(time, start, periods, f0=F0):
    window_stop(time, start, periods, f0)
    count = int(round(periods * POINTS_PER_PERIOD))
    return start + np.arange(count) / (POINTS_PER_PERIOD * f0)


def window_mask(time, start, periods, f0=F0):
    """Simulator points inside the window."""
    stop = window_stop(time, start, periods, f0)
    return (time >= start) & (time <= stop)


def window_values(time, signal, start, periods, f0=F0):
    """Simulator points inside the window and the interpolated end points.

    The extremes of the piecewise-linear signal are among these values.
    """
    stop = window_stop(time, start, periods, f0)
    inside = (time > start) & (time < stop)
    ends = np.interp([start, stop], time, signal)
    return np.concatenate([ends, signal[inside]])


def span_mean(data, name, start_ns, stop_ns):
    """Mean of a column over a span in ns that need not hold whole carrier periods."""
    time = data["time"]
    if start_ns * 1e-9 < time[0] or stop_ns * 1e-9 > time[-1]:
        raise MeasurementError(
            f"span {start_ns:g} to {stop_ns:g} ns lies outside the data"
            f" ({time[0] * 1e9:.4g} to {time[-1] * 1e9:.4g} ns)")
    grid = np.linspace(start_ns, stop_ns, 201) * 1e-9
    return float(np.mean(np.interp(grid, time, data[name])))


def window_mean(time, signal, start, periods, f0=F0):
    grid = window_grid(time, start, periods, f0)
    return float(np.mean(np.interp(grid, time, signal)))


def duty_pct(time, signal, supply, start, periods, f0=F0):
    """Share of the window, in %, that a logic signal spends above half its supply."""
    grid = window_grid(time, start, periods, f0)
    level = 0.5 * window_mean(time, supply, start, periods, f0)
    return float(np.mean(np.interp(grid, time, signal) > level) * 100.0)


def window_peak(time, signal, start, periods, f0=F0):
    return float(np.max(window_values(time, signal, start, periods, f0)))


def window_peak_to_peak(time, signal, start, periods, f0=F0):
    return float(np.ptp(window_values(time, signal, start, periods, f0)))


# FUNDAMENTAL AND PHASE

def fundamental(time, signal, start, periods, f0=F0):
    """Peak phasor A exp(j phi) of the component A cos(2 pi f0 t + phi).

    The signal is interpolated linearly onto a uniform grid and correlated over
    whole periods, with t measured from zero so that windows compare directly.
    """
    grid = window_grid(time, start, periods, f0)
    samples = np.interp(grid, time, signal)
    return complex(2.0 * np.mean(samples * np.exp(-2j * np.pi * f0 * grid)))


def wrap_deg(angle):
    """Wrap to (-180, 180]."""
    return 180.0 - np.mod(180.0 - np.asarray(angle, dtype=float), 360.0)


def phase_deg(phasor, reference):
    """Phase of phasor against reference, positive when phasor leads."""
    if reference == 0:
        raise MeasurementError("reference phasor is zero")
    return float(wrap_deg(np.degrees(np.angle(phasor / reference))))


def phase_spread_deg(phases):
    """Max minus min of phases taken about their circular mean."""
    radians = np.radians(np.asarray(phases, dtype=float))
    if radians.size == 0:
        raise MeasurementError("no phases to compare")
    resultant = np.mean(np.exp(1j * radians))
    if abs(resultant) < 1e-9:
        raise MeasurementError("phases have no circular mean")
    offsets = wrap_deg(np.degrees(radians - np.angle(resultant)))
    return float(np.max(offsets) - np.min(offsets))


# POWER

def sine_power(amplitude, load=LOAD_OHM):
    return amplitude**2 / (2.0 * load)


def dbm(power):
    return 10.0 * math.log10(power / 1e-3)


# DETECTOR READING

def volts_to_deg(volts, supply):
    """The detector's law: the paired-edge detector's mean output is VDD x theta / 360."""
    return np.asarray(volts) * DEG_PER_SUPPLY / supply


def reading_deg(time, test, vdd, start, periods, f0=F0):
    """Test-pin reading in degrees, V(TEST) x 360 / VDD, averaged over the window."""
    supply = window_mean(time, vdd, start, periods, f0)
    if supply <= 0:
        raise MeasurementError(f"supply {supply:g} V in the reading window is not positive")
    return float(volts_to_deg(window_mean(time, test, start, periods, f0), supply))


def xor_inputs(data, start, periods, where):
    """Phasors of the detector's signal and reference inputs (columns xor_sig, xor_ref)."""
    signal = fundamental(data["time"], data["xor_sig"], start, periods)
    reference = fundamental(data["time"], data["xor_ref"], start, periods)
    if min(abs(signal), abs(reference)) < 1e-3:
        raise MeasurementError(f"a detector input does not toggle {where}")
    return signal, reference


def detector_phase_deg(signal, reference):
    """What the detector reads: the lag of the reference behind the signal, 0 to 360 deg."""
    return float(np.mod(phase_deg(signal, reference), 360.0))


def reading_mismatch(reading, signal, reference, tolerance_deg=READING_TOLERANCE_DEG):
    """Why a test reading cannot stand, or None when it matches the phase between
    the detector's inputs within the tolerance."""
    expected = detector_phase_deg(signal, reference)
    if abs(reading - expected) > tolerance_deg:
        return (f"test reading {reading:.2f} deg is {reading - expected:+.2f} deg from the"
                f" detector-input phase {expected:.2f} deg (tolerance {tolerance_deg:g} deg)")
    return None


# AMPLITUDE GATE

def expected_amplitude(expect_amp_1v8, level):
    """RFOUT peak amplitude expected at an envelope level, scaled from 1.8 V."""
    return expect_amp_1v8 * level / 1.8


def amplitude_gate(amplitude, expected, limit_db=GATE_DB):
    """Why the window must not be measured, or None when the PA runs as expected."""
    if expected <= 0:
        raise MeasurementError(f"expected amplitude {expected:g} V is not positive")
    if amplitude <= 0:
        return f"no output where {expected:.4g} V was expected"
    error_db = 20.0 * math.log10(amplitude / expected)
    if abs(error_db) > limit_db:
        return (f"output amplitude {amplitude:.4g} V is {error_db:+.2f} dB from the"
                f" expected {expected:.4g} V")
    return None


# OUTPUT

FIGURE_NAME = re.compile(r"[a-z][a-z0-9_]*")


def figure_line(name, value):
    if not FIGURE_NAME.fullmatch(name):
        raise ValueError(f"bad figure name {name!r}")
    value = float(value)
    if not math.isfinite(value):
        raise MeasurementError(f"{name} is not finite")
    return f"{name} = {value + 0.0:.6g}"


def print_figure(name, value):
    print(figure_line(name, value))


def print_note(text):
    print(f"note: {text}")


# POST SCRIPTS

def record_parser(bench):
    """The option that every post script takes: its record."""
    parser = argparse.ArgumentParser(description=f"Figures of the {bench} bench.")
    parser.add_argument("--data", help=f"wrdata file (default $SIGNOFF_DIR/{bench}.dat)")
    return parser


def argument_parser(bench, expect_amp_1v8=EXPECT_AMP_1V8):
    """Options of a post script that judges RFOUT: its record and the expected output."""
    parser = record_parser(bench)
    parser.add_argument("--expect-amp-1v8", type=float, default=expect_amp_1v8,
                        help="expected RFOUT peak amplitude at 1.8 V, in V")
    return parser


def drive_and_output(data, level, start, periods, tolerance_mv):
    """Phasors of the drive source and of RFOUT in a window at a scheduled envelope."""
    time = data["time"]
    venv = window_mean(time, data["venv"], start, periods)
    if abs(venv - level) > tolerance_mv * 1e-3:
        raise MeasurementError(
            f"mean venv {venv:.4f} V in the window at {start * 1e9:.3f} ns is not"
            f" the scheduled {level:g} V (deck and schedule disagree)")
    drive = fundamental(time, data["rfin_src"], start, periods)
    if abs(drive) < 1e-3:
        raise MeasurementError(f"no drive at rfin_src in the window at {start * 1e9:.3f} ns")
    return drive, fundamental(time, data["rfout"], start, periods)


def data_path(explicit, file_name):
    """The --data path, else the bench's file in $SIGNOFF_DIR."""
    if explicit:
        return explicit
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasurementError("SIGNOFF_DIR is not set and no --data was given")
    return os.path.join(folder, file_name)


def report(script, read, measure):
    """Read a record, measure it and print notes and figures.

    Returns the exit status: 1, with the reason on stderr, on any input that
    cannot be read or measured.
    """
    try:
        figures, notes = measure(read())
        lines = [figure_line(name, value) for name, value in figures.items()]
    except MeasurementError as error:
        print(f"{script}: error: {error}", file=sys.stderr)
        return 1

    for note in notes:
        print_note(note)
    for line in lines:
        print(line)
    return 0


def run_record(script, file_name, columns, measure, arguments):
    """report() for a bench whose only option is its record."""
    return report(script,
                  lambda: read_wrdata(data_path(arguments.data, file_name), columns),
                  measure)


def run_post(script, file_name, columns, measure, arguments):
    """report() for a transient bench whose output is judged against the
    expected amplitude."""
    def read():
        if arguments.expect_amp_1v8 <= 0:
            raise MeasurementError("--expect-amp-1v8 must be positive")
        return read_wrdata(data_path(arguments.data, file_name), columns)

    return report(script, read, lambda data: measure(data, arguments))
