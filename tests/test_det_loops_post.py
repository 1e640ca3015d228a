import math

import numpy as np
import pytest

from postrun import run_post, write_record

STABILITY = "det_stability_post.py"
HOLD = "det_hold_post.py"
VDD = 1.8


# DET_STABILITY

COLUMNS = {"limiter_signal": "sig", "limiter_reference": "ref", "buffer_low": "buflow",
           "buffer_mid": "bufmid", "buffer_high": "bufhigh"}
LOOPS = {                               # gain, pole frequencies in Hz
    "limiter_signal": (10.0, (1e8, 2e9)),
    "limiter_reference": (10.0, (1e8, 8e9)),
    "buffer_low": (1000.0, (5e3, 20e6)),
    "buffer_mid": (1000.0, (5e3, 40e6)),
    "buffer_high": (1000.0, (5e3, 80e6)),
}


def return_ratio(frequency, gain, poles):
    s = 2j * np.pi * frequency
    loop = np.full_like(s, gain)
    for pole in poles:
        loop = loop / (1 + s / (2 * np.pi * pole))
    return loop


def two_pole_margin(gain, poles):
    """Margin of a two-pole loop from the closed-form 0 dB crossing."""
    first, second = poles
    a = 1 / (first**2 * second**2)
    b = 1 / first**2 + 1 / second**2
    c = 1 - gain**2
    crossing = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    return 180 - math.degrees(math.atan(crossing / first) + math.atan(crossing / second))


def write_stability(path, loops=None, hold_db=-150.0, drop=None, wrapped=False):
    frequency = np.logspace(0, 11, 441)
    columns = {}
    for name, (gain, poles) in (loops or LOOPS).items():
        loop = return_ratio(frequency, gain, poles)
        phase = np.angle(loop) if wrapped else np.unwrap(np.angle(loop))
        columns[f"{COLUMNS[name]}_db"] = 20 * np.log10(abs(loop))
        columns[f"{COLUMNS[name]}_deg"] = np.degrees(phase)
    columns["hold_db"] = np.full_like(frequency, hold_db)
    columns["hold_deg"] = np.full_like(frequency, 180.0)
    if drop:
        del columns[drop]
    path = write_record(path, frequency, columns)
    path.write_text(path.read_text().replace("time", "frequency", 1))
    return path


def with_loop(name, gain, poles):
    loops = dict(LOOPS)
    loops[name] = (gain, poles)
    return loops


def test_stability_known_answer(tmp_path):
    result, figures = run_post(STABILITY, write_stability(tmp_path / "det_stability.dat"))
    assert result.returncode == 0, result.stderr
    for name, (gain, poles) in LOOPS.items():
        assert figures[f"pm_{name}_deg"] == pytest.approx(two_pole_margin(gain, poles), abs=0.3)
        assert figures[f"{name}_loop_gain_db"] == pytest.approx(20 * math.log10(gain), abs=0.01)
    assert figures["pm_limiter_signal_deg"] == pytest.approx(71.94, abs=0.3)
    assert figures["pm_buffer_deg"] == pytest.approx(figures["pm_buffer_low_deg"])
    assert figures["buffer_loop_gain_db"] == pytest.approx(60.0, abs=0.01)
    assert figures["hold_loop_peak_db"] == pytest.approx(-150.0)
    assert figures["phase_margin_deg"] == pytest.approx(figures["pm_limiter_signal_deg"])


def test_stability_reads_wrapped_phase_past_minus_180(tmp_path):
    # three poles at 10 MHz and a gain of 100 cross 0 dB 232.7 deg behind
    loops = with_loop("limiter_signal", 100.0, (1e7, 1e7, 1e7))
    _, figures = run_post(STABILITY, write_stability(tmp_path / "det_stability.dat", loops,
                                                     wrapped=True))
    crossing = math.sqrt(100.0 ** (2 / 3) - 1)
    assert figures["pm_limiter_signal_deg"] == pytest.approx(
        180 - 3 * math.degrees(math.atan(crossing)), abs=0.5)
    assert figures["phase_margin_deg"] < -50


@pytest.mark.parametrize("low, high", [(5e8, 5e9), (5e9, 5e8)])
def test_stability_least_limiter_in_either_order(tmp_path, low, high):
    loops = with_loop("limiter_signal", 10.0, (1e8, low))
    loops["limiter_reference"] = (10.0, (1e8, high))
    _, figures = run_post(STABILITY, write_stability(tmp_path / "det_stability.dat", loops))
    least = two_pole_margin(10.0, (1e8, 5e8))
    assert figures["phase_margin_deg"] == pytest.approx(least, abs=0.3)
    assert abs(figures["pm_limiter_signal_deg"] - figures["pm_limiter_reference_deg"]) > 20


@pytest.mark.parametrize("name", ["buffer_low", "buffer_high"])
def test_stability_least_buffer_input_in_either_order(tmp_path, name):
    loops = with_loop("buffer_mid", 1000.0, (5e3, 80e6))
    loops["buffer_low"] = loops["buffer_high"] = (1000.0, (5e3, 80e6))
    loops[name] = (300.0, (5e3, 3e6))
    _, figures = run_post(STABILITY, write_stability(tmp_path / "det_stability.dat", loops))
    assert figures["pm_buffer_deg"] == pytest.approx(two_pole_margin(300.0, (5e3, 3e6)), abs=0.3)
    assert figures["buffer_loop_gain_db"] == pytest.approx(20 * math.log10(300.0), abs=0.01)
    assert figures["phase_margin_deg"] == pytest.approx(figures["pm_buffer_deg"])


def test_stability_positive_feedback_reads_no_margin(tmp_path):
    loops = with_loop("limiter_signal", -1.5, (1e8, 2e9))
    result, figures = run_post(STABILITY, write_stability(tmp_path / "det_stability.dat", loops))
    assert result.returncode == 0, result.stderr
    assert "pm_limiter_signal_deg" not in figures
    assert "phase_margin_deg" not in figures
    assert "limiter_signal: return ratio" in result.stdout
    assert figures["pm_limiter_reference_deg"] == pytest.approx(
        two_pole_margin(*LOOPS["limiter_reference"]), abs=0.3)


def test_stability_loop_below_0db_reads_no_margin(tmp_path):
    loops = with_loop("limiter_reference", 0.52, (1e8, 2e9))
    result, figures = run_post(STABILITY, write_stability(tmp_path / "det_stability.dat", loops))
    assert "pm_limiter_reference_deg" not in figures
    assert "phase_margin_deg" not in figures
    assert figures["limiter_reference_loop_gain_db"] == pytest.approx(-5.68, abs=0.01)


def test_stability_loop_that_never_falls_reads_no_margin(tmp_path):
    loops = with_loop("buffer_mid", 1e10, (1e3, 1e13))
    result, figures = run_post(STABILITY, write_stability(tmp_path / "det_stability.dat", loops))
    assert "pm_buffer_mid_deg" not in figures and "pm_buffer_deg" not in figures
    assert "phase_margin_deg" not in figures
    assert "never falls through 0 dB" in result.stdout


def test_stability_hold_loop_at_0db_withholds_the_margin(tmp_path):
    result, figures = run_post(STABILITY, write_stability(tmp_path / "det_stability.dat",
                                                          hold_db=0.5))
    assert figures["hold_loop_peak_db"] == pytest.approx(0.5)
    assert "phase_margin_deg" not in figures
    assert "hold loop reaches" in result.stdout


def test_stability_missing_and_garbled_input_fail(tmp_path):
    result, figures = run_post(STABILITY, write_stability(tmp_path / "det_stability.dat",
                                                          drop="ref_deg"))
    assert result.returncode != 0 and "missing column ref_deg" in result.stderr
    assert not figures

    path = write_stability(tmp_path / "garbled.dat")
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace(lines[40].split()[3], "nan?")
    path.write_text("\n".join(lines) + "\n")
    result, figures = run_post(STABILITY, path)
    assert result.returncode != 0 and "is not a number" in result.stderr
    assert not figures

    result, _ = run_post(STABILITY, tmp_path / "absent.dat")
    assert result.returncode != 0


# DET_HOLD

def write_hold(path, droop_deg=0.2, step_deg=0.05, hold_ns=300.0):
    time = np.concatenate([np.linspace(0, 400e-9, 4001), np.linspace(401e-9, 1.31e-3, 2000)])
    held = time > hold_ns * 1e-9
    since = np.clip(time - hold_ns * 1e-9, 0, None)
    reading = 180.0 + np.where(held, step_deg - droop_deg * since / 1e-3, 0.0)
    columns = {"vdd": np.full_like(time, VDD), "test": reading * VDD / 360,
               "hold": np.where(held, VDD, 0.0)}
    return write_record(path, time, columns)


def test_hold_known_answer(tmp_path):
    result, figures = run_post(HOLD, write_hold(tmp_path / "det_hold.dat"))
    assert result.returncode == 0, result.stderr
    # 2 us of the droop fall before the settled reading is taken
    assert figures["droop_deg"] == pytest.approx(0.2 * 0.998, abs=0.002)
    assert figures["hold_step_deg"] == pytest.approx(0.05 - 0.0004, abs=0.002)
    assert figures["reading_before_deg"] == pytest.approx(180.0, abs=0.001)


def test_hold_rising_droop_is_positive(tmp_path):
    _, figures = run_post(HOLD, write_hold(tmp_path / "det_hold.dat", droop_deg=-0.2))
    assert figures["droop_deg"] == pytest.approx(0.2 * 0.998, abs=0.002)


def test_hold_that_never_holds_fails(tmp_path):
    result, figures = run_post(HOLD, write_hold(tmp_path / "det_hold.dat", hold_ns=2e7))
    assert result.returncode != 0 and "hold does not rise" in result.stderr
    assert not figures


def test_hold_short_or_garbled_record_fails(tmp_path):
    path = write_hold(tmp_path / "det_hold.dat")
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:4500]) + "\n")
    result, figures = run_post(HOLD, path)
    assert result.returncode != 0 and "outside the data" in result.stderr
    assert not figures

    lines[100] = lines[100] + " 1.0"
    path.write_text("\n".join(lines) + "\n")
    result, _ = run_post(HOLD, path)
    assert result.returncode != 0 and "fields" in result.stderr

    result, _ = run_post(HOLD, tmp_path / "absent.dat")
    assert result.returncode != 0
