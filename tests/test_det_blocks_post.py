import math

import numpy as np
import pytest

from postrun import run_post, write_record

STABILITY = "det_stability_post.py"
HOLD = "det_hold_post.py"
BLOCKS = "det_blocks_post.py"

F0 = 2.44e9
OMEGA = 2 * math.pi * F0
VDD = 1.8


# DET_STABILITY

def two_pole(frequency, gain, first, second):
    s = 2j * np.pi * frequency
    return gain / ((1 + s / (2 * np.pi * first)) * (1 + s / (2 * np.pi * second)))


def margin_of(loop, frequency):
    index = np.argmin(abs(abs(loop) - 1))
    return 180 + np.degrees(np.unwrap(np.angle(loop)))[index]


def write_stability(path, seconds=(1e9, 3e9, 30e6), drop=None):
    frequency = np.logspace(3, 11, 4000)
    columns = {}
    for name, second in zip(("sig", "ref", "buffer"), seconds):
        loop = two_pole(frequency, 1000.0, 1e6 if name == "buffer" else 1e7, second)
        columns[f"{name}_db"] = 20 * np.log10(abs(loop))
        columns[f"{name}_deg"] = np.degrees(np.unwrap(np.angle(loop)))
    if drop:
        del columns[drop]
    path = write_record(path, frequency, columns)
    path.write_text(path.read_text().replace("time", "frequency", 1))
    return path


def test_stability_known_answer(tmp_path):
    result, figures = run_post(STABILITY, write_stability(tmp_path / "det_stability.dat"))
    assert result.returncode == 0, result.stderr
    frequency = np.logspace(3, 11, 200000)
    expected = margin_of(two_pole(frequency, 1000.0, 1e6, 30e6), frequency)
    assert figures["pm_buffer_deg"] == pytest.approx(expected, abs=0.5)
    assert figures["buffer_loop_gain_db"] == pytest.approx(60.0, abs=0.1)
    assert figures["phase_margin_deg"] == pytest.approx(min(
        figures["pm_buffer_deg"], figures["pm_limiter_signal_deg"],
        figures["pm_limiter_reference_deg"]))


@pytest.mark.parametrize("seconds", [(1e9, 30e9, 30e9), (30e9, 1e9, 30e9)])
def test_stability_least_margin_in_either_order(tmp_path, seconds):
    _, figures = run_post(STABILITY, write_stability(tmp_path / "det_stability.dat", seconds))
    assert figures["phase_margin_deg"] == pytest.approx(
        min(figures["pm_limiter_signal_deg"], figures["pm_limiter_reference_deg"]))
    assert figures["pm_limiter_signal_deg"] != pytest.approx(
        figures["pm_limiter_reference_deg"], abs=5)


def test_stability_missing_loop_fails(tmp_path):
    result, figures = run_post(STABILITY, write_stability(tmp_path / "det_stability.dat",
                                                          drop="ref_deg"))
    assert result.returncode != 0 and "missing column ref_deg" in result.stderr
    assert not figures
    result, _ = run_post(STABILITY, tmp_path / "absent.dat")
    assert result.returncode != 0


# DET_HOLD

def write_hold(path, droop_deg=0.2, step_deg=0.05, hold_ns=300.0):
    time = np.concatenate([np.linspace(0, 400e-9, 4001), np.linspace(401e-9, 1.31e-3, 2000)])
    held = time > hold_ns * 1e-9
    since = np.clip(time - hold_ns * 1e-9, 0, None)
    reading = 90.0 + np.where(held, step_deg - droop_deg * since / 1e-3, 0.0)
    columns = {"vdd": np.full_like(time, VDD), "test": reading * VDD / 180,
               "hold": np.where(held, VDD, 0.0)}
    return write_record(path, time, columns)


def test_hold_known_answer(tmp_path):
    result, figures = run_post(HOLD, write_hold(tmp_path / "det_hold.dat"))
    assert result.returncode == 0, result.stderr
    # 2 us of the droop fall before the settled reading is taken
    assert figures["droop_deg"] == pytest.approx(0.2 * 0.998, abs=0.002)
    assert figures["hold_step_deg"] == pytest.approx(0.05 - 0.0004, abs=0.002)


def test_hold_rising_droop_is_positive(tmp_path):
    _, figures = run_post(HOLD, write_hold(tmp_path / "det_hold.dat", droop_deg=-0.2))
    assert figures["droop_deg"] == pytest.approx(0.2 * 0.998, abs=0.002)


def test_hold_that_never_holds_fails(tmp_path):
    result, figures = run_post(HOLD, write_hold(tmp_path / "det_hold.dat", hold_ns=2e7))
    assert result.returncode != 0 and "hold does not rise" in result.stderr
    assert not figures


# DET_BLOCKS

def square(phase_rad, time, duty=0.5):
    level = math.cos(math.pi * duty)
    return np.where(np.cos(OMEGA * time + phase_rad) > level, VDD, 0.0)


def write_blocks(path, k=1.5, slope=1.0, duty=0.5):
    time = np.linspace(0, 75e-9, 75 * 2440 // 10 * 10 + 1)
    columns = {"ck": square(0.0, time), "sin1": 0.24 * np.sin(OMEGA * time),
               "vdd": np.full_like(time, VDD)}
    for index, envelope in enumerate((0.5, 1.15, 1.8), start=1):
        columns[f"rep{index}"] = envelope * square(0.3, time, duty) / VDD
        columns[f"lrep{index}"] = square(1.0, time)
    for index, amplitude in enumerate((0.24, 0.27, 0.4, 0.6, 1.0), start=1):
        delay = math.radians(100.0 + k / amplitude)
        columns[f"lim{index}"] = VDD / 2 * (1 + np.tanh(5 * np.sin(OMEGA * time - math.pi / 2
                                                                    - delay)))
    step = np.select([time < 25.25e-9, time < 50.25e-9], [45.0, 90.0], 135.0)
    columns["xa"] = VDD / 2 * (1 + np.tanh(6 * np.sin(OMEGA * time)))
    columns["xb"] = VDD / 2 * (1 + np.tanh(6 * np.sin(OMEGA * time - np.radians(step))))
    columns["xf"] = (90.0 + slope * (step - 90.0)) * VDD / 180
    return write_record(path, time, columns)


def test_blocks_known_answer(tmp_path):
    result, figures = run_post(BLOCKS, write_blocks(tmp_path / "det_blocks.dat"))
    assert result.returncode == 0, result.stderr
    assert figures["limiter_k_degv"] == pytest.approx(1.5, abs=0.05)
    assert figures["limiter_k_low_degv"] == pytest.approx(1.5, abs=0.1)
    assert figures["xor_slope"] == pytest.approx(1.0, abs=0.02)
    assert figures["replica_duty_err_pct"] == pytest.approx(0.0, abs=0.3)
    assert figures["reference_phase_change_deg"] == pytest.approx(0.0, abs=0.01)


def test_blocks_double_slope_and_duty(tmp_path):
    _, figures = run_post(BLOCKS, write_blocks(tmp_path / "det_blocks.dat", k=3.0, slope=2.0,
                                               duty=0.55))
    assert figures["limiter_k_degv"] == pytest.approx(3.0, abs=0.1)
    assert figures["xor_slope"] == pytest.approx(2.0, abs=0.04)
    assert figures["replica_duty_err_pct"] == pytest.approx(5.0, abs=0.3)


def test_blocks_garbled_input_fails(tmp_path):
    path = write_blocks(tmp_path / "det_blocks.dat")
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:100] + ["0.1 nan"] + lines[100:]) + "\n")
    result, figures = run_post(BLOCKS, path)
    assert result.returncode != 0
    assert not figures
