import numpy as np
import pytest

from postrun import run_post, write_record

STEP = "det_step_post.py"
VDD = 1.8


def write_step(path, slews=(50.0, 40.0), tails=(0.0, 0.0), iddh=300e-6):
    """Output ramps at the given slew (V/us) after each step, plus an exponential
    tail (V, 40 ns time constant) that a slow pole-zero pair leaves."""
    time = np.linspace(0, 310e-9, 31001)
    test = np.zeros_like(time)
    for (start, stop, initial, final), slew, tail in zip(
            [(10e-9, 160e-9, 0.0, 1.2), (160e-9, 310e-9, 1.2, 0.4)], slews, tails):
        inside = (time >= start) & (time <= stop)
        since = time[inside] - start
        ramp = initial + np.sign(final - initial) * np.minimum(slew * 1e6 * since,
                                                               abs(final - initial))
        test[inside] = ramp + tail * np.exp(-since / 40e-9) * (since > 5e-9)
    columns = {"vdd": np.full_like(time, VDD), "held": test, "test": test,
               "iddh": np.full_like(time, iddh)}
    return write_record(path, time, columns)


def test_step_known_answer(tmp_path):
    result, figures = run_post(STEP, write_step(tmp_path / "det_step.dat"))
    assert result.returncode == 0, result.stderr
    assert figures["slew_up_vus"] == pytest.approx(50.0, rel=0.02)
    assert figures["slew_down_vus"] == pytest.approx(40.0, rel=0.02)
    assert figures["slew_vus"] == pytest.approx(40.0, rel=0.02)
    assert figures["step_settle_deg"] == pytest.approx(0.0, abs=0.01)
    assert figures["iddh_ma"] == pytest.approx(0.3, abs=1e-4)


@pytest.mark.parametrize("slews, slowest", [((20.0, 60.0), 20.0), ((60.0, 12.0), 12.0)])
def test_slowest_step_in_either_order(tmp_path, slews, slowest):
    _, figures = run_post(STEP, write_step(tmp_path / "det_step.dat", slews=slews))
    assert figures["slew_vus"] == pytest.approx(slowest, rel=0.02)


def test_slow_tail_shows_at_120_ns(tmp_path):
    # a 20 mV tail with 40 ns is 0.996 mV at 120 ns, 0.2 deg at 1.8 V by the 360 deg law
    _, figures = run_post(STEP, write_step(tmp_path / "det_step.dat", tails=(0.02, 0.0)))
    tail = 0.02 * np.exp(-120 / 40) - 0.02 * np.exp(-145 / 40)
    assert figures["step_settle_deg"] == pytest.approx(tail * 360 / VDD, rel=0.05)
    assert figures["step_settle_down_deg"] == pytest.approx(0.0, abs=0.01)


def test_output_that_never_moves_fails(tmp_path):
    path = write_step(tmp_path / "det_step.dat", slews=(1e-6, 40.0))
    result, figures = run_post(STEP, path)
    assert result.returncode != 0 and "moves only" in result.stderr
    assert not figures


def test_missing_and_garbled_input_fail(tmp_path):
    result, _ = run_post(STEP, tmp_path / "absent.dat")
    assert result.returncode != 0 and "cannot read" in result.stderr
    path = write_step(tmp_path / "det_step.dat")
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:2000]) + "\n")
    result, figures = run_post(STEP, path)
    assert result.returncode != 0 and "outside the data" in result.stderr
    assert not figures
