import math

import numpy as np
import pytest

from postrun import run_post, write_record

BLOCKS = "det_blocks_post.py"

F0 = 2.44e9
OMEGA = 2 * math.pi * F0
VDD = 1.8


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
