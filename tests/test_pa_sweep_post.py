import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "pa_sweep_post.py"

F0 = 2.44e9
PERIOD = 1.0 / F0
DWELL = 10e-9
RAMP = 2e-9
LEVELS = [0.0] + [round(0.5 + 0.1 * step, 1) for step in range(14)]
ACTIVE = LEVELS[1:]
EXPECT_1V8 = 1.18
COLUMNS = ["rfin_src", "rfout", "venv", "ienv", "vdd", "idd", "vddh", "iddh",
           "drain", "x", "vg2", "g1"]

VDD, IDD = 1.8, 4e-3
VDDH, IDDH = 3.3, 50e-6
VG2, VG2_RIPPLE = 2.4, 0.01
X_ON_PEAK_PHASE = 3.0   # rad, where node X peaks while M1 is fully on
X_ON_PEAK = 0.55


# SYNTHETIC SWEEP

def nominal():
    """Per-level gain error (dB against ideal scaling), phase, efficiency and M2 VGD peak."""
    gain = dict(zip(ACTIVE, [0.20, -0.30, 0.10, 0.45, -0.10, 0.05, 0.0, -0.20, 0.15,
                             -0.05, 0.10, -0.15, 0.05, 0.0]))
    phase = {level: wrap(175.0 + 8.0 * (level - 0.5) / 1.3) for level in ACTIVE}
    efficiency = {level: 25.0 + 20.0 * (level - 0.5) / 1.3 for level in ACTIVE}
    vgd = {level: 2.5 * level for level in ACTIVE}
    x_peak = {level: 1.6 for level in ACTIVE}
    return {"gain": gain, "phase": phase, "efficiency": efficiency, "vgd": vgd,
            "x_peak": x_peak, "feedthrough": -40.0, "drain_lag": 0.0,
            "harmonics": {2: -20.0, 3: -35.0}}


def wrap(angle):
    return 180.0 - (180.0 - angle) % 360.0


def amplitude(case, level):
    if level == 0:
        return amplitude(case, 0.5) * 10 ** (case["feedthrough"] / 20)
    return EXPECT_1V8 * level / 1.8 * 10 ** (case["gain"][level] / 20)


def pout(case, level):
    return amplitude(case, level) ** 2 / 100.0


def envelope_current(case, level):
    return pout(case, level) / (case["efficiency"][level] / 100.0 * level) if level else 0.0


def x_waveform(phase, peak):
    corners = [0.0, np.pi / 2, X_ON_PEAK_PHASE, 1.5 * np.pi, 2 * np.pi]
    shape = np.interp(np.mod(phase, 2 * np.pi), corners, [1.5, 0.35, X_ON_PEAK, 0.3, 1.5])
    # Raised only around phase 0, so X at the switch current peak keeps its value
    return shape + (peak - 1.5) * np.maximum(np.cos(phase), 0.0) ** 2


def sweep(case, seed=5):
    stop = len(LEVELS) * DWELL
    rng = np.random.default_rng(seed)
    steps = PERIOD / 120 * rng.uniform(0.5, 1.5, int(stop / PERIOD * 150))
    time = np.cumsum(steps)
    cycles = np.arange(int(stop / PERIOD) + 1) * PERIOD
    marks = [cycles + offset / (2 * np.pi) * PERIOD for offset in (0.0, X_ON_PEAK_PHASE, np.pi)]
    dwells = np.arange(len(LEVELS) + 1) * DWELL
    time = np.concatenate([time[time < stop], *marks, dwells, dwells[:-1] + RAMP])

    # Rounded as wrdata prints it, so that marks falling next to a step stay distinct
    time = np.unique([float(f"{value:.7e}") for value in time[time <= stop]])

    # A sample on a dwell boundary belongs to the dwell that ends there
    index = np.clip(np.ceil(time / DWELL - 1e-6).astype(int) - 1, 0, len(LEVELS) - 1)
    levels = np.array(LEVELS)[index]
    previous = np.array([0.0] + LEVELS[:-1])[index]
    ramp = np.clip((time - index * DWELL) / RAMP, 0.0, 1.0)
    phase = 2 * np.pi * F0 * time

    amplitudes = np.array([amplitude(case, level) for level in LEVELS])[index]
    angles = np.radians([case["phase"].get(level, 30.0) for level in LEVELS])[index]
    currents = np.array([envelope_current(case, level) for level in LEVELS])[index]
    swings = np.array([case["vgd"].get(level, 0.0) - level + VG2 - VG2_RIPPLE
                       for level in LEVELS])[index]
    x_peaks = np.array([case["x_peak"].get(level, 1.5) for level in LEVELS])[index]
    output = amplitudes * np.cos(phase + angles)
    for order, dbc in case["harmonics"].items():
        output = output + amplitudes * 10 ** (dbc / 20) * np.cos(order * phase + 0.7 * order)

    return {
        "time": time,
        "rfin_src": 0.9 + 0.9 * np.cos(phase),
        "rfout": output,
        "venv": previous + (levels - previous) * ramp + 0.01 * np.cos(phase + 0.3),
        "ienv": currents * (1.0 + 0.5 * np.cos(2 * phase)),
        "vdd": np.full_like(time, VDD),
        "idd": np.full_like(time, IDD),
        "vddh": np.full_like(time, VDDH),
        "iddh": np.full_like(time, IDDH),
        "drain": levels + swings * np.cos(phase - case["drain_lag"]),
        "x": x_waveform(phase, x_peaks),
        "vg2": VG2 - VG2_RIPPLE * np.cos(phase),
        "g1": 0.9 * (1.0 - np.cos(phase)),
    }


def write_wrdata(path, columns, names=("time", *COLUMNS)):
    # Same layout as ngspice wrdata with wr_singlescale and wr_vecnames
    table = np.column_stack([columns[name] for name in names])
    header = "".join(f" {name:<14}" for name in names)
    np.savetxt(path, table, fmt="% .7e", delimiter=" ", header=header, comments="")
    return path


def run(*arguments, env=None):
    environment = {**os.environ, "PYTHONDONTWRITEBYTECODE": "1"}
    environment.pop("SIGNOFF_DIR", None)
    environment.update(env or {})
    result = subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                            cwd=ROOT, env=environment, capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        match = re.fullmatch(r"([a-z][a-z0-9_]*) = (\S+)", line)
        if match:
            assert match.group(1) not in figures, f"{match.group(1)} printed twice"
            figures[match.group(1)] = float(match.group(2))
        else:
            assert line.startswith("note: "), f"unexpected line {line!r}"
    return result, figures


@pytest.fixture(scope="module")
def nominal_file(tmp_path_factory):
    return write_wrdata(tmp_path_factory.mktemp("nominal") / "pa_sweep.dat", sweep(nominal()))


# KNOWN FIGURES

def test_known_figures(nominal_file):
    case = nominal()
    result, figures = run("--data", nominal_file)
    assert result.returncode == 0, result.stderr

    pout_1v8 = pout(case, 1.8)
    assert figures["pout_1v8_dbm"] == pytest.approx(10 * np.log10(pout_1v8 / 1e-3), abs=0.01)
    assert figures["pout_1v8_dbm"] == pytest.approx(11.436, abs=0.01)
    assert figures["de_1v8_pct"] == pytest.approx(45.0, abs=0.1)
    assert figures["de_0v5_pct"] == pytest.approx(25.0, abs=0.1)
    assert figures["phase_spread_deg"] == pytest.approx(8.0, abs=0.05)
    assert figures["amp_err_db"] == pytest.approx(0.45, abs=0.01)
    assert figures["vgd_m2_peak_v"] == pytest.approx(4.5, abs=1e-3)
    assert figures["x_peak_v"] == pytest.approx(1.6, abs=1e-3)

    ptotal = pout_1v8 / 0.45 + VDD * IDD + VDDH * IDDH
    assert figures["ptotal_mw"] == pytest.approx(1e3 * ptotal, abs=0.05)


def test_known_diagnostics(nominal_file):
    case = nominal()
    _, figures = run("--data", nominal_file)

    assert figures["feedthrough_db"] == pytest.approx(-40.0, abs=0.05)
    assert figures["vg2_ripple_mv"] == pytest.approx(2e3 * VG2_RIPPLE, abs=0.05)

    drain = 1.8 + (4.5 - 1.8 + VG2 - VG2_RIPPLE) * np.cos(X_ON_PEAK_PHASE)
    vg2 = VG2 - VG2_RIPPLE * np.cos(X_ON_PEAK_PHASE)
    assert figures["m2_vgs_peak_v"] == pytest.approx(vg2 - X_ON_PEAK, abs=1e-3)
    assert figures["m2_vds_peak_v"] == pytest.approx(drain - X_ON_PEAK, abs=1e-3)

    # The gate rises through half swing a quarter period before the drain peaks
    swing = 4.5 - 1.8 + VG2 - VG2_RIPPLE
    assert figures["turnon_share_pct"] == pytest.approx(100 * 1.8 / (1.8 + swing), abs=0.1)
    assert figures["h2_dbc"] == pytest.approx(-20.0, abs=0.05)
    assert figures["h3_dbc"] == pytest.approx(-35.0, abs=0.05)

    for level in ACTIVE:
        tag = f"{level:.1f}".replace(".", "v")
        assert figures[f"phase_{tag}_deg"] == pytest.approx(case["phase"][level], abs=0.05)
        assert figures[f"de_{tag}_pct"] == pytest.approx(case["efficiency"][level], abs=0.1)
        assert figures[f"pout_{tag}_dbm"] == pytest.approx(
            10 * np.log10(pout(case, level) / 1e-3), abs=0.01)
        if level != 1.8:
            assert figures[f"amp_err_{tag}_db"] == pytest.approx(case["gain"][level], abs=0.01)
    assert "amp_err_1v8_db" not in figures


def test_data_from_signoff_dir(nominal_file):
    result, figures = run(env={"SIGNOFF_DIR": str(nominal_file.parent)})
    assert result.returncode == 0, result.stderr
    assert "pout_1v8_dbm" in figures


# WORST OF SEVERAL WINDOWS

@pytest.mark.parametrize("worst_level", [0.5, 1.7])
def test_amplitude_error_worst_in_either_order(tmp_path, worst_level):
    case = nominal()
    case["gain"] = {level: 0.1 if level < 1.8 else 0.0 for level in ACTIVE}
    case["gain"][worst_level] = -0.6
    _, figures = run("--data", write_wrdata(tmp_path / "pa_sweep.dat", sweep(case)))
    assert figures["amp_err_db"] == pytest.approx(0.6, abs=0.01)


@pytest.mark.parametrize("worst_level, peak", [(0.5, 5.2), (1.8, 4.5)])
def test_gate_drain_worst_in_either_order(tmp_path, worst_level, peak):
    case = nominal()
    case["vgd"] = {level: 3.0 + 0.5 * level for level in ACTIVE}
    case["vgd"][worst_level] = peak
    _, figures = run("--data", write_wrdata(tmp_path / "pa_sweep.dat", sweep(case)))
    assert figures["vgd_m2_peak_v"] == pytest.approx(peak, abs=1e-3)


@pytest.mark.parametrize("worst_level, peak", [(0.5, 1.9), (1.8, 1.85)])
def test_node_x_worst_in_either_order(tmp_path, worst_level, peak):
    case = nominal()
    case["x_peak"][worst_level] = peak
    _, figures = run("--data", write_wrdata(tmp_path / "pa_sweep.dat", sweep(case)))
    assert figures["x_peak_v"] == pytest.approx(peak, abs=1e-3)


# TURN-ON AND HARMONICS

@pytest.mark.parametrize("lag", [0.6, -0.6])
def test_turn_on_share_follows_drain_lag(tmp_path, lag):
    case = nominal()
    case["drain_lag"] = lag
    _, figures = run("--data", write_wrdata(tmp_path / "pa_sweep.dat", sweep(case)))

    swing = 4.5 - 1.8 + VG2 - VG2_RIPPLE
    expected = 100 * (1.8 + swing * np.sin(lag)) / (1.8 + swing)
    assert figures["turnon_share_pct"] == pytest.approx(expected, abs=0.2)


def test_harmonics_by_order(tmp_path):
    case = nominal()
    case["harmonics"] = {2: -12.0, 3: -30.0}
    _, figures = run("--data", write_wrdata(tmp_path / "pa_sweep.dat", sweep(case)))
    assert figures["h2_dbc"] == pytest.approx(-12.0, abs=0.05)
    assert figures["h3_dbc"] == pytest.approx(-30.0, abs=0.05)
    assert figures["pout_1v8_dbm"] == pytest.approx(11.436, abs=0.01)


def test_gate_that_never_rises(tmp_path):
    columns = sweep(nominal())
    columns["g1"] = np.full_like(columns["time"], 1.8)
    result, _ = run("--data", write_wrdata(tmp_path / "pa_sweep.dat", columns))
    assert result.returncode != 0
    assert "g1 does not rise" in result.stderr
    assert result.stdout == ""


# PA NOT RUNNING

def assert_no_zero(result):
    assert not re.search(r"= -?0(\.0*)?$", result.stdout, re.MULTILINE), result.stdout


def test_dead_pa_at_full_envelope(tmp_path):
    case = nominal()
    case["gain"][1.8] = -4.0
    result, figures = run("--data", write_wrdata(tmp_path / "pa_sweep.dat", sweep(case)))

    assert result.returncode == 0, result.stderr
    for name in ["pout_1v8_dbm", "de_1v8_pct", "phase_spread_deg", "amp_err_db",
                 "vgd_m2_peak_v", "ptotal_mw", "m2_vgs_peak_v", "phase_1v8_deg",
                 "x_peak_v", "turnon_share_pct", "h2_dbc", "h3_dbc"]:
        assert name not in figures
        assert name + " =" not in result.stdout
    assert "de_0v5_pct" in figures
    assert re.search(r"^note: 1.8 V window .*-4\.0\d dB", result.stdout, re.MULTILINE)
    assert_no_zero(result)


def test_one_failed_window(tmp_path):
    case = nominal()
    case["gain"][1.2] = 3.5
    result, figures = run("--data", write_wrdata(tmp_path / "pa_sweep.dat", sweep(case)))

    assert result.returncode == 0, result.stderr
    assert "pout_1v8_dbm" in figures
    for name in ["phase_spread_deg", "amp_err_db", "vgd_m2_peak_v", "x_peak_v", "phase_1v2_deg"]:
        assert name not in figures
    assert "note: 1.2 V window" in result.stdout


def test_pa_off(tmp_path):
    case = nominal()
    case["gain"] = {level: -40.0 for level in ACTIVE}
    result, figures = run("--data", write_wrdata(tmp_path / "pa_sweep.dat", sweep(case)))

    assert result.returncode == 0, result.stderr
    assert figures == {}
    assert result.stdout.count("note:") == len(ACTIVE) + 1


# UNREADABLE OR INCONSISTENT INPUT

def test_missing_file(tmp_path):
    result, _ = run("--data", tmp_path / "pa_sweep.dat")
    assert result.returncode != 0
    assert "cannot read" in result.stderr and "pa_sweep.dat" in result.stderr
    assert result.stdout == ""


def test_no_data_location():
    result, _ = run()
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr


@pytest.mark.parametrize("column", ["iddh", "x", "g1"])
def test_missing_column(tmp_path, column):
    names = ("time", *[name for name in COLUMNS if name != column])
    path = write_wrdata(tmp_path / "pa_sweep.dat", sweep(nominal()), names)
    result, _ = run("--data", path)
    assert result.returncode != 0
    assert f"missing column {column}" in result.stderr
    assert result.stdout == ""


@pytest.mark.parametrize("damage, message", [
    (lambda lines: lines[:100] + [lines[100].replace("e", "x", 3)] + lines[101:],
     "not a number"),
    (lambda lines: lines[:-1] + [lines[-1][:40]], "truncated"),
])
def test_garbled_file(nominal_file, tmp_path, damage, message):
    lines = nominal_file.read_text().splitlines()
    path = tmp_path / "pa_sweep.dat"
    path.write_text("\n".join(damage(lines)) + "\n")
    result, _ = run("--data", path)
    assert result.returncode != 0
    assert message in result.stderr
    assert result.stdout == ""


def test_short_file(nominal_file, tmp_path):
    lines = nominal_file.read_text().splitlines()
    path = tmp_path / "pa_sweep.dat"
    path.write_text("\n".join(lines[: len(lines) // 2]) + "\n")
    result, _ = run("--data", path)
    assert result.returncode != 0
    assert "outside the data" in result.stderr


def test_schedule_disagrees_with_deck(nominal_file):
    result, _ = run("--data", nominal_file, "--dwell-ns", "9.5")
    assert result.returncode != 0
    assert "venv" in result.stderr


def test_harmonics_at_both_levels(tmp_path):
    case = nominal()
    case["harmonics"] = {2: -14.0, 3: -26.0}
    _, figures = run("--data", write_wrdata(tmp_path / "pa_sweep.dat", sweep(case)))
    for suffix in ("", "_0v5"):
        assert figures[f"h2{suffix}_dbc"] == pytest.approx(-14.0, abs=0.05)
        assert figures[f"h3{suffix}_dbc"] == pytest.approx(-26.0, abs=0.05)


# OWN 1.8 V REFERENCE (CONVENTIONAL BIAS)

def lowered(case, offset_db):
    case["gain"] = {level: gain + offset_db for level, gain in case["gain"].items()}
    return case


@pytest.mark.parametrize("offset_db", [-4.0, 3.5])
def test_own_reference_prints_a_lowered_or_raised_run(tmp_path, offset_db):
    data = write_wrdata(tmp_path / "pa_sweep.dat", sweep(lowered(nominal(), offset_db)))
    result, figures = run("--data", data)
    assert "phase_spread_deg" not in figures

    result, figures = run("--data", data, "--own-reference-db", 10)
    assert result.returncode == 0, result.stderr
    assert figures["amp_err_db"] == pytest.approx(0.45, abs=0.01)
    assert figures["pout_1v8_dbm"] == pytest.approx(11.436 + offset_db, abs=0.01)


def test_own_reference_still_catches_a_dead_pa(tmp_path):
    data = write_wrdata(tmp_path / "pa_sweep.dat", sweep(lowered(nominal(), -30.0)))
    result, figures = run("--data", data, "--own-reference-db", 10)
    assert result.returncode == 0, result.stderr
    assert "phase_spread_deg" not in figures
    assert "pout_1v8_dbm" not in figures
    assert_no_zero(result)


def test_own_reference_one_window_off(tmp_path):
    case = lowered(nominal(), -4.0)
    case["gain"][0.9] += 3.5
    data = write_wrdata(tmp_path / "pa_sweep.dat", sweep(case))
    result, figures = run("--data", data, "--own-reference-db", 10)
    assert "phase_spread_deg" not in figures
    assert re.search(r"^note: 0.9 V window", result.stdout, re.MULTILINE)


def test_own_reference_must_be_positive(tmp_path):
    data = write_wrdata(tmp_path / "pa_sweep.dat", sweep(nominal()))
    result, _ = run("--data", data, "--own-reference-db", 0)
    assert result.returncode != 0
    assert "own-reference-db" in result.stderr


def test_wider_gate_for_a_poorly_tracking_run(tmp_path):
    case = lowered(nominal(), -4.0)
    case["gain"][0.5] -= 5.0
    data = write_wrdata(tmp_path / "pa_sweep.dat", sweep(case))
    _, figures = run("--data", data, "--own-reference-db", 10)
    assert "phase_spread_deg" not in figures
    _, figures = run("--data", data, "--own-reference-db", 10, "--gate-db", 10)
    assert figures["amp_err_db"] == pytest.approx(4.8, abs=0.01)


def test_wider_gate_still_catches_a_dead_pa(tmp_path):
    data = write_wrdata(tmp_path / "pa_sweep.dat", sweep(lowered(nominal(), -30.0)))
    result, figures = run("--data", data, "--own-reference-db", 10, "--gate-db", 10)
    assert "phase_spread_deg" not in figures
    assert_no_zero(result)
