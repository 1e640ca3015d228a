import math
import numpy as np
import pytest

from postrun import run_post, write_record

SCRIPT = "polar_run_post.py"

F0 = 2.44e9
OMEGA = 2 * math.pi * F0
VDD = 1.8
EXPECT_1V8 = 1.18
STEP = 210e-9
HOLD_TIME = 670e-9


# SYNTHETIC RUN

def envelope(time):
    return np.select([time < STEP, time < 270e-9, time < 680e-9], [0.5, 1.8, 1.0], 1.8)


def drive_phase(time):
    return np.radians(np.select([time < 241e-9, time < 301e-9], [0.0, 40.0], -30.0))


def output_phase(time, offsets):
    """Output phase against the drive, one value per window span, in degrees.

    The drive is a sine and the output a cosine, so 90 deg are added to keep the
    offsets equal to the phases that the script reports.
    """
    edges = [STEP, 241e-9, 271e-9, 301e-9]
    return np.radians(np.select([time < edge for edge in edges], offsets[:4], offsets[4]) - 90.0)


def write_run(path, offsets=(0, -2, -2, -5, -5), tau=4e-9, gain_db=0.0,
              reading_deg=180.0, xor_phase_deg=185.0, drift_deg=0.0):
    generator = np.random.default_rng(7)
    steps = (0.6 + 0.8 * generator.random(50000)) / (25 * F0)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    time = time[time <= 800e-9]

    venv = envelope(time)
    amplitude = EXPECT_1V8 * venv / 1.8 * 10 ** (gain_db / 20)
    after = time >= STEP
    settling = 1 - (1 - 0.5 / 1.8) * np.exp(-(time - STEP) / tau)
    amplitude = np.where(after & (time < 270e-9), EXPECT_1V8 * settling * 10 ** (gain_db / 20),
                         amplitude)

    drive = drive_phase(time)
    output = drive + output_phase(time, offsets)
    reference = output - np.radians(xor_phase_deg)
    test = np.where(time < HOLD_TIME, reading_deg, reading_deg + drift_deg) * VDD / 360

    columns = {
        "rfin_src": VDD / 2 * (1 + np.tanh(4.8 * np.sin(OMEGA * time + drive))),
        "rfout": amplitude * np.cos(OMEGA * time + output),
        "venv": venv,
        "vdd": np.full_like(time, VDD),
        "test": test,
        "en": np.full_like(time, VDD),
        "det_en": np.where(time > 350e-9, VDD, 0.0),
        "hold": np.where(time > HOLD_TIME, VDD, 0.0),
        "route": np.where(time > 350e-9, VDD, 0.0),
        "xor_sig": VDD / 2 * (1 + np.tanh(4.8 * np.cos(OMEGA * time + output))),
        "xor_ref": VDD / 2 * (1 + np.tanh(4.8 * np.cos(OMEGA * time + reference))),
    }
    return write_record(path, time, columns)


@pytest.fixture(scope="module")
def nominal(tmp_path_factory):
    return run_post(SCRIPT, write_run(tmp_path_factory.mktemp("run") / "polar_run.dat"))


# KNOWN ANSWERS

def test_phase_error_and_sign(nominal):
    result, figures = nominal
    assert result.returncode == 0, result.stderr
    assert figures["pm_err_deg"] == pytest.approx(5.0, abs=0.3)
    assert figures["phase_w1_deg"] == pytest.approx(0.0, abs=0.3)
    assert figures["phase_w5_deg"] == pytest.approx(-5.0, abs=0.3)


def test_settle_time(nominal):
    _, figures = nominal
    # 1 - 0.722 exp(-t / 4 ns) enters the 1 dB band after 4 ns x ln(0.722 / 0.1087)
    expected = 4.0 * math.log((1 - 0.5 / 1.8) / (1 - 10 ** (-1 / 20)))
    assert figures["settle_ns"] == pytest.approx(expected, abs=0.5)


def test_test_read(nominal):
    _, figures = nominal
    assert figures["test_reading_deg"] == pytest.approx(180.0, abs=0.01)
    assert figures["test_phase_deg"] == pytest.approx(185.0, abs=0.3)
    assert figures["test_hold_drift_deg"] == pytest.approx(0.0, abs=0.01)


@pytest.mark.parametrize("lag, reads", [(150.0, 150.0), (-150.0, 210.0)])
def test_test_read_either_side_of_zero(tmp_path, lag, reads):
    # the detector reads the reference's lag behind the signal, from 0 to 360 deg
    _, figures = run_post(SCRIPT, write_run(tmp_path / "polar_run.dat", reading_deg=reads,
                                            xor_phase_deg=lag))
    assert figures["test_phase_deg"] == pytest.approx(reads, abs=0.3)
    assert "pm_err_deg" in figures


@pytest.mark.parametrize("offsets", [(-10, -2, -2, -5, -5), (-2, -2, -2, -5, -10)])
def test_worst_window_in_either_order(tmp_path, offsets):
    _, figures = run_post(SCRIPT, write_run(tmp_path / "polar_run.dat", offsets=offsets))
    assert figures["pm_err_deg"] == pytest.approx(8.0, abs=0.3)


# NOTHING PRINTED FOR A FAILED RUN

def test_dead_pa_prints_no_error(tmp_path):
    result, figures = run_post(SCRIPT, write_run(tmp_path / "polar_run.dat", gain_db=-4.0))
    assert result.returncode == 0
    assert "pm_err_deg" not in figures
    assert "settle_ns" not in figures
    assert "note:" in result.stdout


def test_reading_far_from_phase_prints_no_error(tmp_path):
    result, figures = run_post(SCRIPT, write_run(tmp_path / "polar_run.dat", reading_deg=150.0))
    assert "pm_err_deg" not in figures
    assert "detector-input" in result.stdout


def test_reading_that_moves_after_hold_prints_no_error(tmp_path):
    result, figures = run_post(SCRIPT, write_run(tmp_path / "polar_run.dat", drift_deg=1.0))
    assert figures["test_hold_drift_deg"] == pytest.approx(1.0, abs=0.01)
    assert "pm_err_deg" not in figures


# BAD INPUT

def test_missing_file_fails(tmp_path):
    result, _ = run_post(SCRIPT, tmp_path / "absent.dat")
    assert result.returncode != 0
    assert "cannot read" in result.stderr


def test_garbled_file_fails(tmp_path):
    path = write_run(tmp_path / "polar_run.dat")
    lines = path.read_text().splitlines()
    lines[5000] = lines[5000].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    result, figures = run_post(SCRIPT, path)
    assert result.returncode != 0
    assert "not a number" in result.stderr
    assert not figures
