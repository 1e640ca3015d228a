import csv
import math
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import rfmeas  # noqa: E402

FIGURE = re.compile(r"([a-z][a-z0-9_]*) = (\S+)")
LEVEL_FIGURE = re.compile(r"(pout|de|phase)_(\d+)v(\d+)_(dbm|pct|deg)")
SAMPLE = re.compile(r"(.+)_sample_(\d+)")
EXTRACTED = re.compile(r"^\* (\S+), extracted by", re.M)


class RunError(Exception):
    pass


# CONFIGURATION

def read_toml(path):
    try:
        with open(path, "rb") as stream:
            return tomllib.load(stream)
    except OSError as error:
        raise RunError(f"cannot read {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise RunError(f"{path}: {error}") from None


def read_config(path, root=ROOT):
    """Corners and rows of a sign-off configuration and its included limits.

    Each row gets "origin": "specification" when it comes from an included
    file, "project" when it is the configuration's own.
    """
    config = read_toml(path)
    included = config.get("include", [])
    if isinstance(included, str):
        included = [included]
    corners, rows = [], []
    for name in included:
        limits = read_toml(root / name)
        corners += limits.get("corner", [])
        rows += [dict(row, origin="specification") for row in limits.get("spec", [])]
    corners += config.get("corner", [])
    rows += [dict(row, origin="project") for row in config.get("spec", [])]
    if not corners:
        raise RunError(f"{path} and its includes name no corner")
    for row in rows:
        if "name" not in row or "." not in row.get("figure", ""):
            raise RunError(f"{path}: a [[spec]] row lacks its name or its BENCH.FIGURE")
    return {"corners": corners, "rows": rows}


# FIGURES PRINTED BY A RUN

def read_lines(path):
    try:
        return Path(path).read_text().splitlines()
    except OSError as error:
        raise RunError(f"cannot read {path}: {error.strerror}") from None


def read_figures(path):
    """The 'name = number' lines of a post or command log. Other lines are notes."""
    lines = read_lines(path)
    figures = {}
    for number, line in enumerate(lines, start=1):
        if " = " not in line:
            continue
        match = FIGURE.fullmatch(line.strip())
        try:
            value = float(match[2]) if match else math.nan
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise RunError(f"{path} line {number}: {line.strip()!r} is not 'name = number'")
        figures[match[1]] = value
    return figures


def point_name(folder_name):
    """('tt', None) for a corner folder, ('tt', 3) for tt_sample_3."""
    match = SAMPLE.fullmatch(folder_name)
    return (match[1], int(match[2])) if match else (folder_name, None)


def bench_runs(run, bench):
    """{(corner, sample): folder} of one bench in a sign-off run folder."""
    folder = Path(run) / "spec" / bench
    if not folder.is_dir():
        return {}
    return {point_name(child.name): child for child in sorted(folder.iterdir()) if child.is_dir()}


def run_log(folder):
    """A run's post log, or the command's log for a command bench; None if neither."""
    return next((Path(folder) / name for name in ("post.log", "command.log")
                 if (Path(folder) / name).is_file()), None)


def run_figures(folder):
    """Figures of one run, from its log."""
    log = run_log(folder)
    return read_figures(log) if log else None


def run_notes(folder):
    """The 'note:' lines of a run's log, without the line that only says which
    figure was left out."""
    log = run_log(folder)
    notes = [line.strip()[len("note:"):].strip() for line in (read_lines(log) if log else [])
             if line.strip().startswith("note:")]
    return [note for note in notes if not note.endswith(" is not printed")]


def extracted_cells(folder):
    try:
        return EXTRACTED.findall((Path(folder) / "cells.spice").read_text())
    except OSError:
        return None


# VALUES JUDGED BY SIGNOFF

def read_values(path):
    """{row: [(value, where)]} from spec/values.csv."""
    try:
        with open(path, newline="") as stream:
            records = list(csv.reader(stream))
    except OSError as error:
        raise RunError(f"cannot read {path}: {error.strerror}") from None
    if not records or records[0][:3] != ["row", "where", "value"]:
        raise RunError(f"{path}: the header is not 'row,where,value,...'")
    values = {}
    for number, record in enumerate(records[1:], start=2):
        if len(record) != len(records[0]):
            raise RunError(f"{path} line {number}: {len(record)} fields, expected {len(records[0])}")
        try:
            value = float(record[2])
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise RunError(f"{path} line {number}: value {record[2]!r} is not a number")
        values.setdefault(record[0], []).append((value, record[1]))
    return values


# ENVELOPE SWEEP

def amplitude_v(pout_dbm):
    """Peak amplitude into the load of a sine of this power."""
    return math.sqrt(2.0 * rfmeas.LOAD_OHM * 1e-3 * 10.0 ** (pout_dbm / 10.0))


def sweep_curves(figures):
    """{"phase", "pout", "amplitude", "efficiency"}: {envelope: value} from pa_sweep's
    figures."""
    curves = {"phase": {}, "pout": {}, "amplitude": {}, "efficiency": {}}
    for name, value in figures.items():
        match = LEVEL_FIGURE.fullmatch(name)
        if not match:
            continue
        kind, whole, fraction, _ = match.groups()
        level = float(f"{whole}.{fraction}")
        if kind == "phase":
            curves["phase"][level] = value
        elif kind == "pout":
            curves["pout"][level] = value
            curves["amplitude"][level] = amplitude_v(value)
        else:
            curves["efficiency"][level] = value
    return curves


# MODEL AGAINST TRANSISTORS

MODEL_FILES = {
    "table": ("model_table.txt", ["venv_v", "amplitude_v", "phase_deg", "reading_deg"]),
    "curve": ("model_curve.txt", ["venv_v", "amplitude_v", "phase_deg", "reading_deg"]),
    "points": ("model_points.txt", ["venv_v", "amplitude_transistor_v", "phase_transistor_deg",
                                    "amplitude_model_v", "phase_model_deg"]),
}


def read_columns(path, names):
    """Rows of numbers after '#' comment lines, venv rising, as {name: array}."""
    try:
        table = rfmeas.read_rows(path, len(names))
    except rfmeas.MeasurementError as error:
        raise RunError(f"{error} ({' '.join(names)})") from None
    if len(table) < 2:
        raise RunError(f"{path}: {len(table)} rows, at least 2 needed")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise RunError(f"{path}: {names[0]} does not rise from row to row")
    return {name: table[:, column] for column, name in enumerate(names)}


def read_model(folder):
    """The model's table, curve and check points at one corner, or None when
    model_check wrote none of them there. A partial set is an error."""
    paths = {key: Path(folder) / file_name for key, (file_name, _) in MODEL_FILES.items()}
    present = [key for key, path in paths.items() if path.is_file()]
    if not present:
        return None
    if len(present) < len(paths):
        missing = [paths[key].name for key in paths if key not in present]
        raise RunError(f"{folder}: {', '.join(missing)} is missing beside {paths[present[0]].name}")
    return {key: read_columns(paths[key], MODEL_FILES[key][1]) for key in paths}


# DETECTOR TRACKING

def tracking_point(figures, where):
    """Output phase change, reading change and the sign of the detector's law, from one
    det_track run. The sign is None when no track_err_deg was printed."""
    for name in ("phase_change_deg", "reading_0v5_deg", "reading_1v8_deg"):
        if name not in figures:
            raise RunError(f"{where}: det_track printed no {name}")
    phase = figures["phase_change_deg"]
    reading = figures["reading_1v8_deg"] - figures["reading_0v5_deg"]
    error = figures.get("track_err_deg")
    if error is None:
        return {"phase": phase, "reading": reading, "sign": None, "error": None}

    # The paired-edge detector reads the reference's lag, so a lead of RFOUT raises
    # the reading, and the printed error must be the distance from that line.
    if abs(abs(reading - phase) - error) > 1e-3 * max(1.0, error):
        raise RunError(f"{where}: track_err_deg {error:g} does not fit the phase change"
                       f" {phase:g} against the reading change {reading:g}")
    return {"phase": phase, "reading": reading, "sign": 1, "error": error}
