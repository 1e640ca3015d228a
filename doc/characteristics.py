import argparse
import json
import re
import sys
from pathlib import Path

from runfolder import ROOT, RunError, bench_runs, extracted_cells, read_config, read_values, \
    run_figures, run_notes

LOGIC_SOURCES = {
    "seq_bench": "sequencer RTL around the model (Icarus)",
    "seq_reset": "sequencer RTL (Icarus)",
    "seq_flow": "sequencer routed (OpenROAD flow)",
}
REASON_CHARS = 90


# INPUTS

def read_report(path):
    try:
        report = json.loads(Path(path).read_text())
    except OSError as error:
        raise RunError(f"cannot read {path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise RunError(f"{path} is not JSON: {error}") from None
    try:
        items = {item["name"]: item for item in report["checks"]["spec"]["items"]}
        return {"name": report["name"], "verdict": report["verdict"], "items": items}
    except (KeyError, TypeError):
        raise RunError(f"{path} has no name, verdict or spec items") from None


def read_pending(path):
    """{key: reason} of the open items, as signoff reads them."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise RunError(f"cannot read {path}: {error.strerror}") from None
    entries = {}
    for line in lines:
        if line.strip() and not line.lstrip().startswith("#"):
            key, _, reason = line.strip().partition(" ")
            entries[key] = reason.strip()
    return entries


def pending_reason(pending, key):
    for pattern, reason in pending.items():
        if re.fullmatch(".*".join(map(re.escape, pattern.split("*"))), key):
            return reason
    return None


# POINTS OF A ROW

def typical_corner(corners):
    return next((corner["name"] for corner in corners if corner.get("process") == "tt"),
                corners[0]["name"])


def row_corners(row, corners):
    """Corner names of a row, as signoff picks them."""
    if row.get("corners"):
        return list(row["corners"])
    if row.get("samples"):
        return [typical_corner(corners)]
    return [corner["name"] for corner in corners]


def where_of(corner, sample):
    return corner if sample is None else f"{corner} sample {sample}"


def expected_points(row, corners):
    samples = row.get("samples", 0)
    return [where_of(corner, sample)
            for corner in row_corners(row, corners)
            for sample in (range(1, samples + 1) if samples else [None])]


def printed_values(run, row, corners):
    """(values, missing, failed) from the runs' own logs. signoff writes a row
    into values.csv only when every run gave it, so a row with a gap is read
    here. A point whose run finished its log without the figure has failed, for
    the reason its notes give; a point with no log at all is missing."""
    bench, _, quantity = row["figure"].partition(".")
    runs = bench_runs(run, bench)
    values, missing, failed = [], [], []
    for where in expected_points(row, corners):
        corner, _, sample = where.partition(" sample ")
        folder = runs.get((corner, int(sample) if sample else None))
        figures = run_figures(folder) if folder else None
        if figures and quantity in figures:
            values.append((figures[quantity], where))
        elif figures is not None:
            notes = run_notes(folder)
            failed.append((where, notes[0] if notes else f"{quantity} is not printed"))
        else:
            missing.append(where)
    return values, missing, failed


# SOURCE OF A ROW

def source_of(run, bench):
    if bench in LOGIC_SOURCES:
        return LOGIC_SOURCES[bench]
    runs = bench_runs(run, bench)
    if not runs:
        return "model" if bench == "model_check" else "not run"
    cells = next((found for folder in runs.values()
                  if (found := extracted_cells(folder)) is not None), None)
    if cells is None:
        raise RunError(f"{run}: no run of {bench} kept its cells.spice")
    circuit = ("extracted core" if cells == ["pa_core"] else "extracted " + ", ".join(cells)) \
        if cells else "schematic"
    return f"model against the {circuit}" if bench == "model_check" else circuit


# FIGURES

def number(value):
    if value == int(value) and abs(value) < 1e6:
        return f"{int(value)}"
    if abs(value) >= 100:
        return f"{value:.1f}"
    return f"{value:.3g}"


def with_unit(text, unit):
    return f"{text} {unit}" if unit else text


def place(where):
    return where.replace(" sample ", ", sample ")


def margin(row, value):
    """Distance inside the row's limits; the least is the worst."""
    bars = []
    if "min" in row:
        bars.append(value - row["min"])
    if "max" in row:
        bars.append(row["max"] - value)
    return min(bars)


def limited(row):
    return "min" in row or "max" in row


def failure_text(failed):
    """'fails at A, B: reason' for each reason, in the order first met."""
    reasons = {}
    for where, reason in failed:
        reasons.setdefault(reason, []).append(where)
    return "; ".join(f"fails at {', '.join(places)}: {reason}"
                     for reason, places in reasons.items())


def worst_text(row, values, missing, failed):
    if not values and not failed:
        return "not measured"
    unit = row.get("unit", "")
    parts = []
    if values and limited(row):
        value, where = min(values, key=lambda pair: margin(row, pair[0]))
        parts.append(f"{with_unit(number(value), unit)} ({place(where)})")
    elif values:
        low = min(values, key=lambda pair: pair[0])
        high = max(values, key=lambda pair: pair[0])
        parts.append(with_unit(f"{number(low[0])} ({place(low[1])}) to {number(high[0])}"
                               f" ({place(high[1])})", unit))
    if failed:
        parts.append(failure_text(failed))
    if missing:
        parts.append(f"no value at {', '.join(missing)}")
    return "; ".join(parts)


def typical_text(row, values, missing, failed, typical):
    unit = row.get("unit", "")
    numbers = [value for value, where in values if where.split(" ")[0] == typical]
    gaps = [where for where in missing if where.split(" ")[0] == typical]
    fails = [where for where, _ in failed if where.split(" ")[0] == typical]
    if not numbers:
        return "fails" if fails else "no value" if gaps else f"not run at {typical}"
    if not row.get("samples"):
        return with_unit(number(numbers[0]), unit)
    points = len(numbers) + len(gaps) + len(fails)
    count = f"{len(numbers)} of {points}" if points > len(numbers) else f"{len(numbers)}"
    return with_unit(f"{number(min(numbers))} to {number(max(numbers))}", unit) + \
        f" ({count} samples)"


def limit_text(row, corners):
    unit = row.get("unit", "")
    if "min" in row and "max" in row:
        text = with_unit(f"{number(row['min'])} to {number(row['max'])}", unit)
    elif "min" in row:
        text = with_unit(f">= {number(row['min'])}", unit)
    elif "max" in row:
        text = with_unit(f"<= {number(row['max'])}", unit)
    else:
        return "none"
    if row.get("corners") and len(row["corners"]) < len(corners):
        text += f" at {', '.join(row['corners'])}"
    if row.get("samples"):
        text += f", {row['samples']} samples a corner"
    return text


def short_reason(reason):
    clause = reason.split("; ")[0].strip()
    if len(clause) <= REASON_CHARS:
        return clause
    return clause[:REASON_CHARS].rsplit(" ", 1)[0].rstrip(",:") + " ..."


def status_text(row, values, report, pending):
    if row.get("stretch"):
        if not limited(row):
            return "recorded (stretch)" if values else "not measured (stretch)"
        if not values:
            return "not measured (stretch)"
        worst = min(margin(row, value) for value, _ in values)
        return "met (stretch)" if worst >= 0 else "missed (stretch)"
    item = report["items"].get(row["name"])
    if item is None:
        raise RunError(f"report.json of {report['name']} has no item for the row {row['name']}")
    if item.get("status") == "pass":
        return "met"
    reason = pending_reason(pending, f"{report['name']}:spec:{row['name']}") or item.get("pending")
    return f"open: {short_reason(reason)}" if reason else "missed"


# TABLE

def table_rows(run, config, report, pending, suffix):
    corners = config["corners"]
    typical = typical_corner(corners)
    values = read_values(Path(run) / "spec" / "values.csv")
    lines = []
    for row in config["rows"]:
        found, missing, failed = values.get(row["name"], []), [], []
        if not found:
            found, missing, failed = printed_values(run, row, corners)
        name = row.get("about", row["name"])
        if row["origin"] == "project" or suffix:
            name += f" ({suffix or 'project row'})"
        lines.append([
            f"{escape(name)}, ``{row['name']}``",
            escape(limit_text(row, corners)),
            escape(worst_text(row, found, missing, failed)),
            escape(typical_text(row, found, missing, failed, typical)),
            escape(source_of(run, row["figure"].partition(".")[0])),
            escape(status_text(row, found, report, pending)),
        ])
    return lines


def escape(text):
    text = re.sub(r"([\\*`|])", r"\\\1", text)
    return re.sub(r"_(?=\W|$)", r"\\_", text)


def render(lines, label, runs, verdicts):
    folders = ", ".join(f"``{folder}``" for folder in runs)
    out = [
        f".. Generated by doc/characteristics.py from the run labelled \"{label}\"",
        f"   (run folders {', '.join(str(folder) for folder in runs)}). make datasheet writes it again.",
        "",
        f"Figures of the {label} (run folders {folders}). "
        + " ".join(f"The {name} sign-off ended in SIGNOFF {verdict}." for name, verdict in verdicts)
        + " The worst figure is taken over every corner and mismatch sample of a row.",
        "",
        ".. list-table:: Electrical characteristics",
        "   :header-rows: 1",
        "   :widths: 30 12 20 14 10 14",
        "",
    ]
    header = ["Row", "Limit", "Worst (corner)", "Typical (tt)", "Source", "Status"]
    for cells in [header] + lines:
        out.append(f"   * - {cells[0]}")
        out += [f"     - {cell}" for cell in cells[1:]]
    return "\n".join(out) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Table of electrical characteristics from sign-off runs.")
    parser.add_argument("--run", required=True, help="run folder of the macro, such as build/signoff/polar_pa")
    parser.add_argument("--core-run", help="run folder of the drawn core, such as build/signoff/pa_core")
    parser.add_argument("--label", required=True, help="the run's date and source")
    parser.add_argument("--config", default="signoff/polar_pa.toml")
    parser.add_argument("--core-config", default="signoff/pa_core.toml")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--root", default=str(ROOT), help="project root, for the configurations' includes")
    parser.add_argument("--out", default=str(ROOT / "doc" / "characteristics.rst"))
    arguments = parser.parse_args(argv)
    root = Path(arguments.root)

    try:
        pending = read_pending(root / arguments.pending)
        runs = [(arguments.run, arguments.config, "")]
        if arguments.core_run:
            runs.append((arguments.core_run, arguments.core_config, "core sign-off"))
        lines, verdicts = [], []
        for run, config_path, suffix in runs:
            config = read_config(root / config_path, root)
            report = read_report(Path(run) / "report.json")
            lines += table_rows(run, config, report, pending, suffix)
            verdicts.append((report["name"], report["verdict"]))
        text = render(lines, arguments.label, [run for run, _, _ in runs], verdicts)
    except RunError as error:
        print(f"characteristics: error: {error}", file=sys.stderr)
        return 1
    Path(arguments.out).write_text(text)
    print(f"wrote {arguments.out}, {len(lines)} rows")
    return 0


if __name__ == "__main__":
    sys.exit(main())
