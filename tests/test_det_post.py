import math
import numpy as np
import pytest

from postrun import run_post, write_record

TRACK = "det_track_post.py"
START = "det_start_post.py"

F0 = 2.44e9
OMEGA = 2 * math.pi * F0
VDD = 1.8


def grid(stop):
    generator = np.random.default_rng(11)
    steps = (0.6 + 0.8 * generator.random(int(stop * F0 * 60))) / (50 * F0)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return np.append(time[time < stop], stop)


# DET_TRACK

def limited(angle, duty):
    """A limiter's output, high for the share duty of each period."""
    return VDD / 2 * (1 + np.tanh(4.8 * (np.sin(angle) - math.cos(math.pi * duty))))


def write_track(path, phases=(-90.0, -85.0), readings=(175.0, 181.0), detector_phase=180.0,
                ripples=(0.05, 0.02), gain_db=0.0, duties=(0.5, 0.5),
                log="Transient analysis started\n"):
    time = grid(420e-9)
    high = time >= 346e-9
    level = np.where(high, 1.8, 0.5)
    output = np.radians(np.where(high, phases[1], phases[0]))
    # The signal input follows RFOUT; the reference is placed so that it lags
    # the signal by detector_phase at 1.8 V.
    reference = np.radians(phases[1] - detector_phase)
    ripple = np.where(high, ripples[1], ripples[0]) * VDD / 360 / 2
    reading = np.where(high, readings[1], readings[0]) * VDD / 360
    filtered = reading + ripple * np.sin(2 * OMEGA * time)
    columns = {
        "rfin_src": VDD / 2 * (1 + np.tanh(4.8 * np.sin(OMEGA * time))),
        "rfout": 10 ** (gain_db / 20) * level / 1.8 * np.sin(OMEGA * time + output),
        "venv": level,
        "vdd": np.full_like(time, VDD),
        "test": reading,
        "hold": np.zeros_like(time),
        "xor_sig": limited(OMEGA * time + output, duties[0]),
        "xor_ref": limited(OMEGA * time + reference, duties[1]),
        "filter": filtered,
    }
    if log is not None:
        (path.parent / "run.log").write_text(log)
    return write_record(path, time, columns)


def run_track(path, *options):
    return run_post(TRACK, path, "--log", str(path.parent / "run.log"), *options)


def test_tracking_error_known_answer(tmp_path):
    result, figures = run_track(write_track(tmp_path / "det_track.dat"))
    assert result.returncode == 0, result.stderr
    assert figures["phase_change_deg"] == pytest.approx(5.0, abs=0.2)
    assert figures["track_err_deg"] == pytest.approx(1.0, abs=0.2)
    assert figures["xor_phase_deg"] == pytest.approx(180.0, abs=0.2)
    assert figures["xor_phase_0v5_deg"] == pytest.approx(175.0, abs=0.2)
    assert figures["reading_1v8_deg"] == pytest.approx(181.0, abs=0.05)


def test_tracking_error_of_a_swapped_sign(tmp_path):
    # the reading falls while the output phase rises
    path = write_track(tmp_path / "det_track.dat", readings=(181.0, 175.0))
    _, figures = run_track(path)
    assert figures["track_err_deg"] == pytest.approx(11.0, abs=0.2)


def test_detector_phase_past_180(tmp_path):
    path = write_track(tmp_path / "det_track.dat", detector_phase=215.0,
                       readings=(210.0, 216.5))
    _, figures = run_track(path)
    assert figures["xor_phase_deg"] == pytest.approx(215.0, abs=0.2)
    assert figures["track_err_deg"] == pytest.approx(1.5, abs=0.2)


@pytest.mark.parametrize("duties", [(0.42, 0.55), (0.55, 0.42)])
def test_duty_of_each_limiter(tmp_path, duties):
    _, figures = run_track(write_track(tmp_path / "det_track.dat", duties=duties))
    for tag in ("0v5", "1v8"):
        assert figures[f"duty_sig_{tag}_pct"] == pytest.approx(100 * duties[0], abs=0.6)
        assert figures[f"duty_ref_{tag}_pct"] == pytest.approx(100 * duties[1], abs=0.6)


@pytest.mark.parametrize("ripples", [(0.05, 0.02), (0.02, 0.05)])
def test_ripple_worst_in_either_order(tmp_path, ripples):
    _, figures = run_track(write_track(tmp_path / "det_track.dat", ripples=ripples))
    assert figures["ripple_deg"] == pytest.approx(0.05, abs=0.005)


def test_dead_detector_prints_no_tracking_error(tmp_path):
    # readings near zero while the detector's inputs sit 180 deg apart
    path = write_track(tmp_path / "det_track.dat", readings=(2.0, 7.0))
    result, figures = run_track(path)
    assert "track_err_deg" not in figures
    assert "detector-input" in result.stdout


def test_dead_pa_prints_no_tracking_error(tmp_path):
    result, figures = run_track(write_track(tmp_path / "det_track.dat", gain_db=-4.0))
    assert result.returncode == 0
    assert "track_err_deg" not in figures
    assert "note:" in result.stdout


def test_transient_fallback_prints_no_tracking_error(tmp_path):
    log = "Warning: source stepping failed\nNote: Transient op started\n"
    result, figures = run_track(write_track(tmp_path / "det_track.dat", log=log))
    assert result.returncode == 0, result.stderr
    assert "track_err_deg" not in figures
    assert "transient fallback" in result.stdout


def test_missing_run_log_fails(tmp_path):
    result, figures = run_track(write_track(tmp_path / "det_track.dat", log=None))
    assert result.returncode != 0 and "cannot read" in result.stderr
    assert not figures


def test_track_missing_and_garbled_input_fail(tmp_path):
    result, _ = run_track(tmp_path / "absent.dat")
    assert result.returncode != 0 and "cannot read" in result.stderr
    path = write_track(tmp_path / "det_track.dat")
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-1] + [lines[-1].rsplit(" ", 2)[0]]) + "\n")
    result, figures = run_track(path)
    assert result.returncode != 0 and "truncated" in result.stderr
    assert not figures


# DET_START

def write_start(path, tau=8e-9, final_deg=180.0, gain_db=0.0, enable=20.2e-9):
    time = grid(350e-9)
    since = np.clip(time - enable, 0.0, None)
    reading = np.where(time > enable, final_deg * (1 - np.exp(-since / tau)), 0.0)
    columns = {
        "rfin_src": VDD / 2 * (1 + np.tanh(4.8 * np.sin(OMEGA * time))),
        "rfout": 10 ** (gain_db / 20) * 0.5 / 1.8 * np.sin(OMEGA * time),
        "vdd": np.full_like(time, VDD),
        "test": reading * VDD / 360,
        "det_en": np.where(time > enable, VDD, 0.0),
        # the reference lags the signal by 180 deg, which a working detector reads
        "xor_sig": VDD / 2 * (1 + np.tanh(4.8 * np.sin(OMEGA * time))),
        "xor_ref": VDD / 2 * (1 + np.tanh(4.8 * np.sin(OMEGA * time - math.pi))),
    }
    return write_record(path, time, columns)


def test_startup_known_answer(tmp_path):
    result, figures = run_post(START, write_start(tmp_path / "det_start.dat"))
    assert result.returncode == 0, result.stderr
    # 180 deg x exp(-t / 8 ns) falls below 0.5 deg after 8 ns x ln(360)
    assert figures["startup_ns"] == pytest.approx(8.0 * math.log(360.0), abs=0.3)
    assert figures["final_reading_deg"] == pytest.approx(180.0, abs=0.05)


def test_slow_startup_prints_its_time(tmp_path):
    result, figures = run_post(START, write_start(tmp_path / "det_start.dat", tau=35e-9))
    assert result.returncode == 0, result.stderr
    # past 200 ns; the final window, about 327 ns after enable, is still 0.015 deg short
    expected = -35.0 * math.log(0.5 / 180.0 + math.exp(-327.3 / 35.0))
    assert figures["startup_ns"] == pytest.approx(expected, abs=0.5)


def test_startup_still_moving_prints_nothing(tmp_path):
    result, figures = run_post(START, write_start(tmp_path / "det_start.dat", tau=120e-9))
    assert "startup_ns" not in figures
    assert "still moving" in result.stdout


def test_startup_of_a_dead_detector_prints_nothing(tmp_path):
    result, figures = run_post(START, write_start(tmp_path / "det_start.dat", final_deg=5.0))
    assert "startup_ns" not in figures
    assert "detector-input" in result.stdout


def test_startup_dead_pa_prints_nothing(tmp_path):
    _, figures = run_post(START, write_start(tmp_path / "det_start.dat", gain_db=-4.0))
    assert "startup_ns" not in figures


def test_startup_without_enable_fails(tmp_path):
    result, _ = run_post(START, write_start(tmp_path / "det_start.dat", enable=500e-9))
    assert result.returncode != 0
    assert "det_en does not rise" in result.stderr
