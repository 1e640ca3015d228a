import math

import numpy as np
import pytest

from postrun import run_post, write_record

BLOCKS = "det_blocks_post.py"

F0 = 2.44e9
OMEGA = 2 * math.pi * F0
VDD = 1.8
EXPECT_1V8 = 1.18
STEP_CHANGES_NS = [15.75, 20.75, 25.75, 30.75, 35.75]
LAGS = [147.0, 153.0, 177.0, 183.0, 207.0, 213.0]
CENTRES = [150.0, 150.0, 180.0, 180.0, 210.0, 210.0]
TAP_0V5 = EXPECT_1V8 * 0.5 / 1.8
LADDER_GAIN = 0.164
SWEEP_STEP_DB = 1.1
REPLICA_0V5 = 0.25
STATE_DB = 20 * math.log10(3.6)


def bent_line(below, middle, above):
    """Phase (deg) against level (dB re the 0.5 V tap) with slopes that change at
    0 and 11 dB, both points of the sweep's grid."""
    def phase(level_db):
        level_db = np.asarray(level_db, dtype=float)
        return np.where(level_db < 0, below * level_db,
                        np.where(level_db < 11, middle * level_db,
                                 11 * middle + above * (level_db - 11)))
    return phase


def floor_fraction(input_v):
    """Limiter output over a square's, 0.6 at 20 mV and 0.05 more a dB."""
    return np.clip(0.6 + 0.05 * 20 * np.log10(input_v / 0.02), 0.05, 0.98)


def square(time, phase_deg, duty=0.5):
    """A limiter's output: rounded edges, high for the share duty of each period."""
    level = math.cos(math.pi * duty)
    return VDD / 2 * (1 + np.tanh(8 * (np.cos(OMEGA * time + np.radians(phase_deg)) - level)))


def sweep_columns(time, curve, shift_db, drift):
    """The four channels of the level sweep, 1.1 dB apart, each stepping 4.4 dB
    every 13 periods from period 6; drift turns the phase within each dwell (deg a
    period)."""
    periods = time * F0
    dwell = np.clip(np.floor((periods - 6) / 13), 0, 6)
    within = periods - 6 - 13 * dwell
    columns = {}
    for offset, channel in enumerate("abcd"):
        level_db = SWEEP_STEP_DB * (4 * dwell + offset - 11) + shift_db
        amplitude = TAP_0V5 * 10 ** (level_db / 20)
        sign = 1.0 if offset % 2 == 0 else -1.0
        phase = np.radians(curve(level_db) + drift * (within - 10.5))
        swing = floor_fraction(LADDER_GAIN * amplitude) * 2 * VDD / np.pi
        columns[f"sweep_source_{channel}"] = sign * amplitude * np.sin(OMEGA * time)
        columns[f"sweep_pad_{channel}"] = sign * amplitude * np.sin(OMEGA * time)
        columns[f"sweep_input_{channel}"] = sign * LADDER_GAIN * amplitude * np.sin(OMEGA * time)
        columns[f"sweep_output_{channel}"] = VDD / 2 + sign * swing * np.sin(OMEGA * time + phase)
    return columns


def write_blocks(path, channels=((0.0, 0.0), (1.0, -0.5)), duties=None, offsets=(0.0, 0.0),
                 slopes=(1.0, 1.0, 1.0), pairs=(180.0, 180.0, 180.0, 180.0), gain_db=0.0,
                 lag_0v5=180.0, ratio=3.6, curve=bent_line(0.3, 0.1, 0.2), sweep_shift_db=0.0,
                 drift=0.0, replica=(-60.0, -60.0), replica_ratio=3.6, feedthrough=0.005,
                 drop=()):
    """channels: (signal, reference) channel phase in each state; duties: (sig, ref)
    duty cycle in each state; offsets: comparator reading minus its input phase;
    lag_0v5: the reference's lag behind the signal at 0.5 V; ratio: RFOUT's 1.8 V
    amplitude over its 0.5 V one; curve: the sweep's limiter phase against level;
    replica: the replica's phase against the drive in each state; drop: columns
    left out."""
    duties = duties or ((0.5, 0.5), (0.5, 0.5))
    time = np.linspace(0, 40e-9, 9761)
    high = time >= 17e-9
    output_phase = np.where(high, -17.0, -20.0)
    amplitude = TAP_0V5 * np.where(high, ratio, 1.0) * 10 ** (gain_db / 20)
    signal_phase = output_phase + np.where(high, channels[1][0], channels[0][0])
    # the reference lags the signal by lag_0v5 at 0.5 V, on top of the channels
    reference_phase = (signal_phase[0] - lag_0v5 - channels[0][0]
                       + np.where(high, channels[1][1], channels[0][1]))
    replica_phase = np.radians(np.where(high, replica[1], replica[0]))
    replica_amplitude = REPLICA_0V5 * np.where(high, replica_ratio, 1.0)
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
        "vdd_side": np.full_like(time, VDD),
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
    columns["rep"] = 0.5 + replica_amplitude * np.cos(OMEGA * time + replica_phase)
    columns["rep_off"] = feedthrough * REPLICA_0V5 * np.cos(OMEGA * time + 0.5)
    columns.update(sweep_columns(time, curve, sweep_shift_db, drift))
    for name in drop:
        del columns[name]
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


@pytest.mark.parametrize("lag_0v5, channels, worst", [(175.0, ((0.0, 0.0), (1.0, -0.5)), 175.0),
                                                     (178.0, ((0.0, 0.0), (12.0, 0.0)), 193.0)])
def test_operating_phase_worst_in_either_order(tmp_path, lag_0v5, channels, worst):
    _, figures = run(tmp_path, lag_0v5=lag_0v5, channels=channels)
    assert figures["operating_phase_deg"] == pytest.approx(worst, abs=0.1)


def test_pairing_spread(tmp_path):
    _, figures = run(tmp_path, pairs=(180.0, 180.2, 179.9, 180.1))
    assert figures["pairing_spread_deg"] == pytest.approx(0.3, abs=1e-3)


# REPLICA

def test_replica_known_answer(tmp_path):
    _, figures = run(tmp_path)
    assert figures["replica_change_deg"] == pytest.approx(0.0, abs=0.005)
    assert figures["replica_ratio"] == pytest.approx(3.6, rel=1e-3)
    assert figures["replica_feedthrough_pct"] == pytest.approx(0.5, abs=0.01)


@pytest.mark.parametrize("shift", [0.15, -0.15])
def test_replica_change_either_sign(tmp_path, shift):
    _, figures = run(tmp_path, replica=(-60.0, -60.0 + shift), replica_ratio=3.3,
                     feedthrough=0.012)
    assert figures["replica_change_deg"] == pytest.approx(0.15, abs=0.005)
    assert figures["replica_ratio"] == pytest.approx(3.3, rel=1e-3)
    assert figures["replica_feedthrough_pct"] == pytest.approx(1.2, abs=0.01)


# LIMITER LEVEL SWEEP
# The bent line bends at points of the grid, so interpolation between the dwells
# is exact. With slopes s1, s2, s3 and a step of 3.6x (11.126 dB), the 2 dB up case
# differs by 2 (s3 - s2) and the 2 dB down case by 2 s1 - 1.874 s2 - 0.126 s3.

@pytest.mark.parametrize("slopes, up, down", [((0.3, 0.1, 0.2), 0.2, 0.3874),
                                              ((0.2, 0.1, 0.3), 0.4, 0.1748),
                                              ((-0.3, -0.1, -0.2), -0.2, -0.3874)])
def test_two_channels_2db_apart_worst_in_either_order(tmp_path, slopes, up, down):
    result, figures = run(tmp_path, curve=bent_line(*slopes))
    assert result.returncode == 0, result.stderr
    assert figures["limiter_2db_up_deg"] == pytest.approx(up, abs=0.002)
    assert figures["limiter_2db_down_deg"] == pytest.approx(down, abs=0.002)
    assert figures["limiter_2db_diff_deg"] == pytest.approx(max(abs(up), abs(down)), abs=0.002)


@pytest.mark.parametrize("slope", [0.35, -0.35])
def test_limiter_slope_on_a_straight_line(tmp_path, slope):
    _, figures = run(tmp_path, curve=bent_line(slope, slope, slope), ratio=3.77)
    assert figures["rfout_ratio"] == pytest.approx(3.77, rel=1e-3)
    assert figures["rfout_0v5_v"] == pytest.approx(TAP_0V5, rel=1e-3)
    assert figures["limiter_slope_deg_db"] == pytest.approx(0.35, abs=0.005)
    assert figures["limiter_local_slope_deg_db"] == pytest.approx(0.35, abs=0.005)
    assert figures["limiter_2db_diff_deg"] == pytest.approx(0.0, abs=0.005)


def test_limiter_slope_at_the_corner_ratio(tmp_path):
    # 11 dB at 0.1 deg/dB, then 0.527 dB at 0.2 deg/dB, over 11.527 dB
    _, figures = run(tmp_path, ratio=3.77)
    assert figures["limiter_slope_deg_db"] == pytest.approx(1.2054 / 11.527, abs=0.001)
    assert figures["limiter_local_slope_deg_db"] == pytest.approx(0.3, abs=0.002)
    assert figures["limiter_change_deg"] == pytest.approx(1.1 + 0.2 * (STATE_DB - 11),
                                                           abs=0.002)


def test_limiter_floor(tmp_path):
    _, figures = run(tmp_path)
    assert figures["limiter_20mv_fraction"] == pytest.approx(0.6, abs=0.005)
    assert figures["pad_20mv_v"] == pytest.approx(0.02 / LADDER_GAIN, rel=1e-3)
    assert figures["sweep_duty_pct"] == pytest.approx(50.0, abs=0.6)


def test_sweep_phases_at_every_dwell(tmp_path):
    _, figures = run(tmp_path, curve=bent_line(0.5, 0.5, 0.5))
    phases = [figures[f"sweep_{channel}{index}_phase_deg"]
              for index in range(7) for channel in "abcd"]
    assert np.diff(phases) == pytest.approx(0.55, abs=0.005)
    assert figures["sweep_a0_pad_v"] == pytest.approx(TAP_0V5 * 10 ** (-12.1 / 20), rel=1e-3)
    assert figures["sweep_settle_deg"] == pytest.approx(0.0, abs=0.01)


def test_unsettled_dwell_is_noted(tmp_path):
    result, figures = run(tmp_path, drift=0.1)
    assert figures["sweep_settle_deg"] == pytest.approx(0.3, abs=0.01)
    assert "not settled" in result.stdout


@pytest.mark.parametrize("shift_db", [-5.0, 9.0])
def test_level_outside_the_sweep_fails(tmp_path, shift_db):
    result, figures = run(tmp_path, sweep_shift_db=shift_db)
    assert result.returncode != 0 and "outside the sweep" in result.stderr
    assert not figures


# FAILED RUNS AND BAD INPUT

def test_dead_pa_prints_no_channel_figures(tmp_path):
    result, figures = run(tmp_path, gain_db=-4.0)
    assert result.returncode == 0, result.stderr
    assert "channel_diff_deg" not in figures
    assert "xor_offset_change_deg" not in figures
    assert "note:" in result.stdout
    assert "xor_slope" in figures
    for name in ("operating_phase_deg", "replica_change_deg", "replica_feedthrough_pct",
                 "limiter_2db_diff_deg", "limiter_slope_deg_db"):
        assert name not in figures
    assert "limiter_20mv_fraction" in figures


def test_blocks_garbled_input_fails(tmp_path):
    path = write_blocks(tmp_path / "det_blocks.dat")
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:100] + ["0.1 nan"] + lines[100:]) + "\n")
    result, figures = run_post(BLOCKS, path)
    assert result.returncode != 0
    assert not figures


def test_blocks_missing_column_fails(tmp_path):
    path = write_blocks(tmp_path / "det_blocks.dat", drop=("sweep_output_c",))
    result, figures = run_post(BLOCKS, path)
    assert result.returncode != 0 and "missing column sweep_output_c" in result.stderr
    assert not figures


def test_blocks_missing_input_fails(tmp_path):
    result, figures = run_post(BLOCKS, tmp_path / "absent.dat")
    assert result.returncode != 0 and "cannot read" in result.stderr
    assert not figures
