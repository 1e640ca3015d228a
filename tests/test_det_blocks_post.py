import math

import numpy as np
import pytest

from postrun import run_post, write_record

BLOCKS = "det_blocks_post.py"

F0 = 2.44e9
OMEGA = 2 * math.pi * F0
VDD = 1.8
EXPECT_1V8 = 1.18
STEP_CHANGES_NS = [10.75, 16.75, 22.75, 28.75, 34.75]
LAGS = [147.0, 153.0, 177.0, 183.0, 207.0, 213.0]
CENTRES = [150.0, 150.0, 180.0, 180.0, 210.0, 210.0]


def square(time, phase_deg, duty=0.5):
    """A limiter's output: rounded edges, high for the share duty of each period."""
    level = math.cos(math.pi * duty)
    return VDD / 2 * (1 + np.tanh(8 * (np.cos(OMEGA * time + np.radians(phase_deg)) - level)))


def write_blocks(path, channels=((0.0, 0.0), (1.0, -0.5)), duties=None, offsets=(0.0, 0.0),
                 slopes=(1.0, 1.0, 1.0), pairs=(180.0, 180.0, 180.0, 180.0), gain_db=0.0):
    """channels: (signal, reference) channel phase in each state; duties: (sig, ref)
    duty cycle in each state; offsets: comparator reading minus its input phase."""
    duties = duties or ((0.5, 0.5), (0.5, 0.5))
    time = np.linspace(0, 40e-9, 9761)
    high = time >= 17e-9
    output_phase = np.where(high, -17.0, -20.0)
    amplitude = EXPECT_1V8 * np.where(high, 1.0, 0.5 / 1.8) * 10 ** (gain_db / 20)
    signal_phase = output_phase + np.where(high, channels[1][0], channels[0][0])
    # the reference lags the signal by 180 deg at 0.5 V, on top of the channels
    reference_phase = (signal_phase[0] - 180.0 - channels[0][0]
                       + np.where(high, channels[1][1], channels[0][1]))
    detector_phase = np.mod(signal_phase - reference_phase, 360.0)
    macro_reading = detector_phase + np.where(high, offsets[1], offsets[0])

    step = np.searchsorted(np.array(STEP_CHANGES_NS) * 1e-9, time)
    lag = np.array(LAGS)[step]
    centre = np.array(CENTRES)[step]
    reading = centre + np.array(slopes)[step // 2] * (lag - centre)

    columns = {
        "rfin_src": VDD / 2 * (1 + np.cos(OMEGA * time)),
        "rfout": amplitude * np.cos(OMEGA * time + np.radians(output_phase)),
        "venv": np.where(high, 1.8, 0.5),
        "vdd": np.full_like(time, VDD),
        "sig": np.where(high, square(time, signal_phase, duties[1][0]),
                        square(time, signal_phase, duties[0][0])),
        "ref": np.where(high, square(time, reference_phase, duties[1][1]),
                        square(time, reference_phase, duties[0][1])),
        "macro_rise": macro_reading * VDD / 360,
        "macro_fall": macro_reading * VDD / 360,
        "ca": square(time, 0.0),
        "cb": square(time, -lag),
        "rise": reading * VDD / 360 + 0.1,
        "fall": reading * VDD / 360 - 0.1,
    }
    for index, value in enumerate(pairs, start=1):
        columns[f"rise{index}"] = np.full_like(time, value * VDD / 360)
        columns[f"fall{index}"] = np.full_like(time, value * VDD / 360)
    return write_record(path, time, columns)


def run(tmp_path, **case):
    return run_post(BLOCKS, write_blocks(tmp_path / "det_blocks.dat", **case))


# KNOWN ANSWERS

def test_blocks_known_answer(tmp_path):
    result, figures = run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["signal_change_deg"] == pytest.approx(1.0, abs=0.05)
    assert figures["reference_change_deg"] == pytest.approx(-0.5, abs=0.05)
    assert figures["channel_diff_deg"] == pytest.approx(1.5, abs=0.05)
    assert figures["xor_phase_0v5_deg"] == pytest.approx(180.0, abs=0.1)
    # the output phase moves 3 deg and the channels 1.5 deg apart
    assert figures["xor_phase_deg"] == pytest.approx(184.5, abs=0.1)
    assert figures["xor_offset_change_deg"] == pytest.approx(0.0, abs=0.02)
    assert figures["xor_slope"] == pytest.approx(1.0, abs=0.02)
    assert figures["limiter_duty_pct"] == pytest.approx(50.0, abs=0.6)
    assert figures["pairing_spread_deg"] == pytest.approx(0.0, abs=1e-6)
    assert figures["pairing_reading_deg"] == pytest.approx(180.0, abs=1e-3)


def test_channels_moving_alike_cancel(tmp_path):
    _, figures = run(tmp_path, channels=((0.0, 0.0), (2.0, 2.0)))
    assert figures["channel_diff_deg"] == pytest.approx(0.0, abs=0.05)
    assert figures["signal_change_deg"] == pytest.approx(2.0, abs=0.05)


def test_offset_change_and_slope_of_two(tmp_path):
    _, figures = run(tmp_path, offsets=(0.2, -0.1), slopes=(2.0, 2.0, 2.0))
    assert figures["xor_offset_change_deg"] == pytest.approx(0.3, abs=0.02)
    assert figures["xor_slope"] == pytest.approx(2.0, abs=0.04)


@pytest.mark.parametrize("slopes, worst", [((1.0, 1.3, 0.8), 1.3), ((0.7, 1.0, 1.2), 0.7)])
def test_slope_worst_in_either_order(tmp_path, slopes, worst):
    _, figures = run(tmp_path, slopes=slopes)
    assert figures["xor_slope"] == pytest.approx(worst, abs=0.03)
    assert figures["xor_slope_180"] == pytest.approx(slopes[1], abs=0.03)


@pytest.mark.parametrize("duties, worst", [(((0.44, 0.5), (0.52, 0.5)), 44.0),
                                           (((0.5, 0.48), (0.5, 0.56)), 56.0)])
def test_duty_worst_in_either_order(tmp_path, duties, worst):
    _, figures = run(tmp_path, duties=duties)
    assert figures["limiter_duty_pct"] == pytest.approx(worst, abs=0.6)


def test_pairing_spread(tmp_path):
    _, figures = run(tmp_path, pairs=(180.0, 180.2, 179.9, 180.1))
    assert figures["pairing_spread_deg"] == pytest.approx(0.3, abs=1e-3)


# FAILED RUNS AND BAD INPUT

def test_dead_pa_prints_no_channel_figures(tmp_path):
    result, figures = run(tmp_path, gain_db=-4.0)
    assert result.returncode == 0, result.stderr
    assert "channel_diff_deg" not in figures
    assert "xor_offset_change_deg" not in figures
    assert "note:" in result.stdout
    assert "xor_slope" in figures


def test_blocks_garbled_input_fails(tmp_path):
    path = write_blocks(tmp_path / "det_blocks.dat")
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:100] + ["0.1 nan"] + lines[100:]) + "\n")
    result, figures = run_post(BLOCKS, path)
    assert result.returncode != 0
    assert not figures


def test_blocks_missing_input_fails(tmp_path):
    result, figures = run_post(BLOCKS, tmp_path / "absent.dat")
    assert result.returncode != 0 and "cannot read" in result.stderr
    assert not figures
