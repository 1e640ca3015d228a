import sys
from pathlib import Path

import numpy as np
import pytest

from postrun import run_post, write_record

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import model_check_post  # noqa: E402
from rfmeas import MeasurementError  # noqa: E402

F0 = 2.44e9
PERIOD = 1.0 / F0
RAMP_NS = 2.0
EXPECT_1V8 = 1.18
LEVELS = model_check_post.LEVELS
CHECKS = model_check_post.CHECK_LEVELS


# SYNTHETIC RUN

def linear_phase(level):
    return -20.0 + 6.0 * (level - 0.5) / 1.3


def case(phase_offsets=(0, 0, 0, 0, 0), gain_offsets_db=(0, 0, 0, 0, 0), scale=1.0):
    """Amplitude, phase and reading per level. Table rows lie on straight lines, so
    the model's error at a check point is exactly that point's offset."""
    phase_offset = dict(zip(CHECKS, phase_offsets))
    gain_offset = dict(zip(CHECKS, gain_offsets_db))
    return {level: {"amplitude": scale * EXPECT_1V8 * level / 1.8
                                 * 10 ** (gain_offset.get(level, 0.0) / 20),
                    "phase": linear_phase(level) + phase_offset.get(level, 0.0),
                    "reading": 70.0 + 10.0 * (level - 0.5)}
            for level in LEVELS}


def schedule():
    """Corner times (ns) and envelope of the deck's PWL."""
    times, values = [0.0], [LEVELS[0]]
    for index, level in enumerate(LEVELS[1:], start=1):
        start = model_check_post.dwell_end_ns(index - 1)
        times += [start, start + RAMP_NS]
        values += [LEVELS[index - 1], level]
    times.append(model_check_post.dwell_end_ns(len(LEVELS) - 1))
    values.append(LEVELS[-1])
    return np.array(times), np.array(values)


def square(phase):
    return 0.9 * (1.0 + np.tanh(8.0 * np.sin(phase)))


def record(path, levels, seed=3):
    corners, envelope = schedule()
    stop = corners[-1] * 1e-9
    rng = np.random.default_rng(seed)
    time = np.cumsum(PERIOD / 100 * rng.uniform(0.5, 1.5, int(stop / PERIOD * 110)))
    time = np.concatenate([[0.0], time[time < stop], [stop]])
    time = np.unique(np.round(time, 16))

    venv = np.interp(time * 1e9, corners, envelope)
    amplitude = np.interp(venv, LEVELS, [levels[level]["amplitude"] for level in LEVELS])
    phase = np.radians(np.interp(venv, LEVELS, [levels[level]["phase"] for level in LEVELS]))
    reading = np.radians(np.interp(venv, LEVELS, [levels[level]["reading"] for level in LEVELS]))
    carrier = 2 * np.pi * F0 * time
    columns = {
        "rfin_src": 0.9 * (1.0 + np.tanh(4.8 * np.sin(carrier))),
        "rfout": amplitude * np.sin(carrier + phase),
        "venv": venv,
        "vdd": np.full(time.size, 1.8),
        "xor_sig": square(carrier + reading),
        "xor_ref": square(carrier),
    }
    return write_record(path, time, columns)


def run(tmp_path, data):
    return run_post("model_check_post.py", data, "--folder", str(tmp_path), "--corner", "test")


def read_table(path):
    return np.loadtxt(path, comments="#")


# KNOWN ANSWERS

def test_table_rows_and_figures(tmp_path):
    levels = case(phase_offsets=(0.2, -0.9, 0.1, 0.4, 0.0),
                  gain_offsets_db=(0.05, 0.0, -0.3, 0.1, 0.0))
    result, figures = run(tmp_path, record(tmp_path / "model_check.dat", levels))
    assert result.returncode == 0, result.stderr

    table = read_table(tmp_path / "model_table.txt")
    assert table.shape == (8, 4)
    for venv, amplitude, phase, reading in table:
        expected = levels[round(venv, 2)]
        assert amplitude == pytest.approx(expected["amplitude"], rel=2e-3)
        assert phase == pytest.approx(expected["phase"], abs=0.02)
        assert reading == pytest.approx(expected["reading"], abs=0.05)
    assert "corner test" in (tmp_path / "model_table.txt").read_text().splitlines()[0]

    assert figures["phase_err_deg"] == pytest.approx(0.9, abs=0.02)
    assert figures["amp_err_db"] == pytest.approx(0.3, abs=0.01)
    assert figures["model_spread_deg"] == pytest.approx(6.0, abs=0.02)

    points = read_table(tmp_path / "model_points.txt")
    assert list(np.round(points[:, 0], 2)) == CHECKS
    curve = read_table(tmp_path / "model_curve.txt")
    assert curve[0, 0] == pytest.approx(0.5) and curve[-1, 0] == pytest.approx(1.8)
    assert curve.shape[0] == 131


def test_table_phase_unwrapped_across_the_fold(tmp_path):
    levels = case()
    for level in LEVELS:
        levels[level]["phase"] = 177.0 + 6.0 * (level - 0.5) / 1.3
    result, figures = run(tmp_path, record(tmp_path / "model_check.dat", levels))
    assert result.returncode == 0, result.stderr
    phases = read_table(tmp_path / "model_table.txt")[:, 2]
    assert np.all(np.diff(phases) > 0)
    assert phases[-1] == pytest.approx(183.0, abs=0.02)
    assert figures["phase_err_deg"] < 0.05
    assert figures["model_spread_deg"] == pytest.approx(6.0, abs=0.02)


@pytest.mark.parametrize("offsets, worst", [((1.5, 0.2, 0.0, 0.0, 0.1), 1.5),
                                            ((0.1, 0.0, 0.0, 0.2, -1.5), 1.5)])
def test_worst_phase_in_either_order(tmp_path, offsets, worst):
    result, figures = run(tmp_path, record(tmp_path / "model_check.dat",
                                           case(phase_offsets=offsets)))
    assert result.returncode == 0, result.stderr
    assert figures["phase_err_deg"] == pytest.approx(worst, abs=0.02)


@pytest.mark.parametrize("transistor, model, worst", [
    ([(1.0, 10.0), (1.0, 20.0)], [(1.0, 13.0), (1.0, 19.0)], (3.0, 0.0)),
    ([(1.0, 10.0), (1.0, 20.0)], [(1.0, 11.0), (1.0, 16.0)], (4.0, 0.0)),
    ([(1.0, 0.0), (2.0, 0.0)], [(2.0, 0.0), (2.2, 0.0)], (0.0, 20 * np.log10(2.0))),
    ([(1.0, 0.0), (2.0, 0.0)], [(1.1, 0.0), (1.0, 0.0)], (0.0, 20 * np.log10(2.0))),
    ([(1.0, 179.0)], [(1.0, -179.0)], (2.0, 0.0)),
])
def test_worst_errors(transistor, model, worst):
    assert model_check_post.worst_errors(transistor, model) == pytest.approx(worst)


# FAILURES

def test_missing_record(tmp_path):
    result, figures = run(tmp_path, tmp_path / "absent.dat")
    assert result.returncode != 0
    assert figures == {}
    assert "cannot read" in result.stderr


def test_garbled_record(tmp_path):
    path = record(tmp_path / "model_check.dat", case())
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    result, figures = run(tmp_path, path)
    assert result.returncode != 0
    assert figures == {}


def test_pa_off_prints_nothing(tmp_path):
    result, figures = run(tmp_path, record(tmp_path / "model_check.dat", case(scale=0.01)))
    assert figures == {}
    assert "no figure is printed" in result.stdout
    assert not (tmp_path / "model_table.txt").exists()


def test_deck_values_must_all_be_given():
    assert model_check_post.deck_text(".include $ROOT/a", {"ROOT": "/x"}) == ".include /x/a"
    with pytest.raises(MeasurementError):
        model_check_post.deck_text(".include $OTHER/a", {"ROOT": "/x"})
