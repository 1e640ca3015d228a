import argparse
import io
import sys
from pathlib import Path

import numpy as np

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.lines import Line2D  # noqa: E402
from PIL import Image  # noqa: E402

from runfolder import ROOT, RunError, bench_runs, read_config, read_model, run_figures, \
    sweep_curves, tracking_point  # noqa: E402

COLOURS = ["tab:blue", "tab:red", "tab:purple", "tab:green", "tab:orange", "tab:brown"]
SIZE_IN = (8.0, 5.0)
REFERENCE_LEVEL = 1.8
DPI = 100


def note(text):
    print(f"note: {text}")


def corner_colours(corners):
    return {corner: COLOURS[index % len(COLOURS)] for index, corner in enumerate(corners)}


def sorted_curve(curve):
    levels = sorted(curve)
    return levels, [curve[level] for level in levels]


def save(figure, path):
    # A palette of 64 colours keeps a plot well under 100 kB.
    figure.tight_layout()
    buffer = io.BytesIO()
    figure.savefig(buffer, dpi=DPI, format="png")
    plt.close(figure)
    Image.open(buffer).convert("RGB").quantize(colors=64).save(path, optimize=True)
    print(f"wrote {path}, {Path(path).stat().st_size // 1024} kB")


# ENVELOPE SWEEP

def sweep_at_corners(run, corners):
    runs = bench_runs(run, "pa_sweep")
    curves = {}
    for corner in corners:
        folder = runs.get((corner, None))
        figures = run_figures(folder) if folder else None
        if not figures:
            note(f"pa_sweep has no figures at {corner}, so the sweep plots leave it out")
            continue
        curves[corner] = sweep_curves(figures)
    if not curves:
        raise RunError(f"{run}: no pa_sweep run with figures")
    return curves


def plot_model_corner(phase_axis, amplitude_axis, model, colour):
    """One corner of model_check: its transistor run (table rows and check points,
    detector on) and the model. The model is compared with its own transistor run
    rather than with pa_sweep, whose detector is off; phases are drawn against the
    transistors' at the top table row."""
    table, points, curve = model["table"], model["points"], model["curve"]
    reference = table["phase_deg"][-1]
    venv = np.concatenate([table["venv_v"], points["venv_v"]])
    order = np.argsort(venv)
    phase = np.concatenate([table["phase_deg"], points["phase_transistor_deg"]])[order]
    amplitude = np.concatenate([table["amplitude_v"], points["amplitude_transistor_v"]])[order]
    phase_axis.plot(venv[order], phase - reference, color=colour, marker=".")
    amplitude_axis.plot(venv[order], amplitude, color=colour, marker=".")
    phase_axis.plot(curve["venv_v"], curve["phase_deg"] - reference, color=colour, linestyle="--")
    amplitude_axis.plot(curve["venv_v"], curve["amplitude_v"], color=colour, linestyle="--")
    phase_axis.plot(points["venv_v"], points["phase_model_deg"] - reference,
                    color=colour, linestyle="none", marker="x")
    amplitude_axis.plot(points["venv_v"], points["amplitude_model_v"],
                        color=colour, linestyle="none", marker="x")


def plot_phase_amplitude(run, curves, corners, label, path):
    colours = corner_colours(corners)
    models = {}
    for corner in curves:
        model = read_model(Path(run) / "spec" / "model_check" / corner)
        if model is None:
            note(f"no model_check files at {corner}: transistors only there")
        else:
            models[corner] = model

    figure, (phase_axis, amplitude_axis) = plt.subplots(1, 2, figsize=SIZE_IN)
    for corner, curve in curves.items():
        colour = colours[corner]
        if corner in models:
            plot_model_corner(phase_axis, amplitude_axis, models[corner], colour)
            continue
        if not curve["phase"]:
            note(f"pa_sweep printed no phase at any level at {corner}")
            continue

        # The corners' phases lie up to 120 deg apart, so every phase at a corner
        # is drawn against the transistors' at the top level.
        top = max(curve["phase"])
        if top != REFERENCE_LEVEL:
            note(f"pa_sweep printed no phase at {REFERENCE_LEVEL:g} V at {corner},"
                 f" so its phases are drawn against the one at {top:g} V")
        reference = curve["phase"][top]
        levels, phases = sorted_curve(curve["phase"])
        phase_axis.plot(levels, [phase - reference for phase in phases], color=colour,
                        marker=".", linestyle=":")
        amplitude_axis.plot(*sorted_curve(curve["amplitude"]), color=colour, marker=".",
                            linestyle=":")

    handles = [Line2D([], [], color=colours[corner], marker=".", label=corner) for corner in curves]
    if models:
        handles.append(Line2D([], [], color="black", marker=".",
                              label="transistors, model_check (detector on)"))
        handles.append(Line2D([], [], color="black", linestyle="--", label="model"))
        handles.append(Line2D([], [], color="black", linestyle="none", marker="x",
                              label="model at check points"))
        held = "transistors and model" if len(models) == len(curves) else \
            f"transistors, model at {', '.join(models)}"
    else:
        held = "transistors only, no model_check files"
    if len(models) < len(curves):
        handles.append(Line2D([], [], color="black", marker=".", linestyle=":",
                              label="transistors, pa_sweep (detector off)"))

    phase_axis.set(xlabel="envelope (V)",
                   ylabel=f"output phase against transistors at {REFERENCE_LEVEL:g} V (deg)")
    amplitude_axis.set(xlabel="envelope (V)", ylabel="output amplitude into 50 ohm (V peak)")
    for axis in (phase_axis, amplitude_axis):
        axis.grid(True)
    amplitude_axis.legend(handles=handles, fontsize=8, loc="upper left")
    figure.suptitle(f"Output phase and amplitude, {held}\n{label}", fontsize=10)
    save(figure, path)


def plot_efficiency(curves, corners, label, path):
    colours = corner_colours(corners)
    figure, axis = plt.subplots(figsize=SIZE_IN)
    for corner, curve in curves.items():
        axis.plot(*sorted_curve(curve["efficiency"]), color=colours[corner], marker=".",
                  label=corner)
    axis.set(xlabel="envelope (V)", ylabel="drain efficiency (%)")
    axis.grid(True)
    axis.legend(fontsize=8)
    axis.set_title(f"Drain efficiency, transistors (pa_sweep)\n{label}", fontsize=10)
    save(figure, path)


# DETECTOR TRACKING

def plot_tracking(run, corners, limit_deg, label, path):
    runs = bench_runs(run, "det_track")
    colours = corner_colours(corners)
    points = {}
    for (corner, sample), folder in runs.items():
        figures = run_figures(folder)
        if not figures:
            note(f"det_track {folder.name} printed no figures and is left out")
            continue
        points.setdefault(corner, []).append(tracking_point(figures, folder))
    if not points:
        raise RunError(f"{run}: no det_track run with figures")

    figure, axis = plt.subplots(figsize=SIZE_IN)
    signs = {point["sign"] for group in points.values() for point in group} - {None}
    phases = [point["phase"] for group in points.values() for point in group]
    pad = 0.3 * max(map(abs, phases))
    line = [min(0.0, *phases) - pad, max(0.0, *phases) + pad]
    for sign in sorted(signs, reverse=True):
        ideal = [sign * value for value in line]
        axis.plot(line, ideal, color="black", linewidth=1,
                  label="reading change = phase change" if sign > 0 else
                  "reading change = -(phase change)")
        axis.fill_between(line, [value - limit_deg for value in ideal],
                          [value + limit_deg for value in ideal], color="0.88",
                          label=f"within {limit_deg:g} deg")

    for corner in [name for name in corners if name in points] + \
            [name for name in points if name not in corners]:
        colour = colours.get(corner, "black")
        group = points[corner]
        kept = [point for point in group if point["error"] is not None]
        dropped = [point for point in group if point["error"] is None]
        axis.plot([point["phase"] for point in kept], [point["reading"] for point in kept],
                  color=colour, linestyle="none", marker="o",
                  label=f"{corner}, {len(kept)} of {len(group)} samples")
        if dropped:
            axis.plot([point["phase"] for point in dropped],
                      [point["reading"] for point in dropped], color=colour,
                      linestyle="none", marker="o", markerfacecolor="none",
                      label=f"{corner}, no tracking figure")

    axis.set(xlabel="output phase change, 0.5 to 1.8 V (deg)",
             ylabel="test reading change (deg)")
    axis.set_xlim(*line)
    axis.grid(True)
    axis.legend(fontsize=8)
    axis.set_title(f"Detector reading against output phase, transistors (det_track)\n{label}",
                   fontsize=10)
    save(figure, path)


def tracking_limit(rows):
    for row in rows:
        if row["figure"] == "det_track.track_err_deg" and "max" in row:
            return float(row["max"])
    raise RunError("no row limits det_track.track_err_deg")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plots of the datasheet from a sign-off run.")
    parser.add_argument("--run", required=True, help="run folder, such as build/signoff/polar_pa")
    parser.add_argument("--label", required=True, help="the run's date and source, for the titles")
    parser.add_argument("--config", default=str(ROOT / "signoff" / "polar_pa.toml"))
    parser.add_argument("--out", default=str(ROOT / "doc"))
    arguments = parser.parse_args(argv)

    try:
        if not Path(arguments.run).is_dir():
            raise RunError(f"no run folder {arguments.run}")
        config = read_config(arguments.config)
        corners = [corner["name"] for corner in config["corners"]]
        out = Path(arguments.out)
        out.mkdir(parents=True, exist_ok=True)
        curves = sweep_at_corners(arguments.run, corners)
        plot_phase_amplitude(arguments.run, curves, corners, arguments.label,
                             out / "phase_amplitude.png")
        plot_efficiency(curves, corners, arguments.label, out / "efficiency.png")
        plot_tracking(arguments.run, corners, tracking_limit(config["rows"]), arguments.label,
                      out / "detector_tracking.png")
    except RunError as error:
        print(f"plot_datasheet: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
