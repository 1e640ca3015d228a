import sys
from pathlib import Path

import numpy as np
import pytest

sys.dont_write_bytecode = True
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import rfmeas  # noqa: E402
from rfmeas import MeasurementError  # noqa: E402

F0 = rfmeas.F0
PERIOD = 1.0 / F0


def uneven_time(stop, points_per_period=150, seed=3):
    rng = np.random.default_rng(seed)
    count = int(stop / PERIOD * points_per_period * 1.2)
    steps = PERIOD / points_per_period * rng.uniform(0.3, 1.7, count)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return np.append(time[time < stop], stop)


def write_table(path, columns):
    # Same layout as ngspice wrdata with wr_singlescale and wr_vecnames
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    with open(path, "w") as stream:
        stream.write("".join(f" {name:<14}" for name in names) + "\n")
        for row in rows:
            stream.write("".join(f"{value: .7e} " for value in row) + "\n")


# READER

@pytest.fixture
def small_table(tmp_path):
    time = np.linspace(0.0, 1e-9, 11)
    path = tmp_path / "pa_sweep.dat"
    write_table(path, {"time": time, "rfout": np.sin(time * 1e9), "ienv": -time * 1e6})
    return path


def test_reader_takes_ngspice_layout(small_table):
    data = rfmeas.read_wrdata(small_table, ["rfout", "ienv"])
    assert sorted(data) == ["ienv", "rfout", "time"]
    assert data["time"][-1] == pytest.approx(1e-9)
    assert data["ienv"][-1] == pytest.approx(-1e-3)
    assert len(data["rfout"]) == 11


def test_reader_missing_file(tmp_path):
    with pytest.raises(MeasurementError, match="cannot read"):
        rfmeas.read_wrdata(tmp_path / "absent.dat", ["rfout"])


def test_reader_missing_column(small_table):
    with pytest.raises(MeasurementError, match="missing column vg2"):
        rfmeas.read_wrdata(small_table, ["rfout", "vg2"])


@pytest.mark.parametrize("edit, message", [
    (lambda lines: lines[:5] + [lines[5].replace("e-10", "e-1x", 1)] + lines[6:], "not a number"),
    (lambda lines: lines[:-1] + [lines[-1][:30]], "truncated"),
    (lambda lines: lines[:4] + [" nan" + lines[4][14:]] + lines[5:], "not finite"),
    (lambda lines: lines[:1] + lines[2:3] + lines[1:2] + lines[3:], "does not increase"),
    (lambda lines: lines[1:], "no header"),
    (lambda lines: [lines[0].replace("time", "tim", 1)] + lines[1:], "expected 'time'"),
    (lambda lines: lines[:3] + [""] + lines[3:], "fields"),
    (lambda lines: lines[:2], "at least 2"),
    (lambda lines: [], "empty"),
])
def test_reader_rejects_garbled(small_table, edit, message):
    lines = small_table.read_text().splitlines()
    small_table.write_text("\n".join(edit(lines)) + "\n")
    with pytest.raises(MeasurementError, match=message):
        rfmeas.read_wrdata(small_table, ["rfout"])


def test_reader_rejects_time_per_column(tmp_path):
    path = tmp_path / "pa_sweep.dat"
    time = np.linspace(0.0, 1e-9, 5)
    path.write_text(" time           rfout          time           ienv\n"
                    + "".join(f" {t:.7e}  1.0 {t:.7e}  2.0\n" for t in time))
    with pytest.raises(MeasurementError, match="wr_singlescale"):
        rfmeas.read_wrdata(path, ["rfout"])


# FUNDAMENTAL

def test_fundamental_known_sine_on_uneven_grid():
    time = uneven_time(20 * PERIOD)
    omega = 2 * np.pi * F0
    signal = (0.3 + 0.7 * np.cos(omega * time - np.radians(40.0))
              + 0.2 * np.cos(3 * omega * time + 1.0))

    phasor = rfmeas.fundamental(time, signal, 3.3 * PERIOD, 12)

    assert abs(phasor) == pytest.approx(0.7, rel=1e-3)
    assert np.degrees(np.angle(phasor)) == pytest.approx(-40.0, abs=0.1)


def test_fundamental_phase_does_not_depend_on_window_start():
    time = uneven_time(20 * PERIOD)
    signal = np.sin(2 * np.pi * F0 * time)
    first = rfmeas.fundamental(time, signal, 0.0, 5)
    later = rfmeas.fundamental(time, signal, 7.37 * PERIOD, 5)
    assert np.degrees(np.angle(first)) == pytest.approx(-90.0, abs=0.1)
    assert np.degrees(np.angle(later)) == pytest.approx(-90.0, abs=0.1)


def test_lagging_output_reads_negative():
    time = uneven_time(20 * PERIOD)
    omega = 2 * np.pi * F0
    reference = rfmeas.fundamental(time, 0.9 + 0.9 * np.cos(omega * time), 2 * PERIOD, 12)
    output = rfmeas.fundamental(time, np.cos(omega * time - np.radians(30.0)), 2 * PERIOD, 12)
    assert rfmeas.phase_deg(output, reference) == pytest.approx(-30.0, abs=0.1)
    assert rfmeas.phase_deg(reference, output) == pytest.approx(30.0, abs=0.1)


def test_window_outside_data():
    time = uneven_time(20 * PERIOD)
    signal = np.cos(2 * np.pi * F0 * time)
    with pytest.raises(MeasurementError, match="outside the data"):
        rfmeas.fundamental(time, signal, 9 * PERIOD, 12)
    with pytest.raises(MeasurementError, match="outside the data"):
        rfmeas.fundamental(time, signal, -PERIOD, 2)


def test_window_too_coarse():
    time = uneven_time(20 * PERIOD, points_per_period=8)
    with pytest.raises(MeasurementError, match="samples"):
        rfmeas.fundamental(time, np.cos(2 * np.pi * F0 * time), 2 * PERIOD, 12)


# WINDOW STATISTICS

def test_window_mean_peak_and_peak_to_peak():
    time = uneven_time(20 * PERIOD)
    omega = 2 * np.pi * F0
    signal = 2.4 + 0.01 * np.cos(omega * time) + 0.5 * np.cos(2 * omega * time)
    assert rfmeas.window_mean(time, signal, 1.1 * PERIOD, 12) == pytest.approx(2.4, abs=1e-4)

    # Triangle with its apex on a sample inside the window and its low end cut by the window
    time = np.union1d(time, [4 * PERIOD])
    triangle = np.interp(time, [0, 4 * PERIOD, 20 * PERIOD], [0.0, 3.0, 0.0])
    assert rfmeas.window_peak(time, triangle, 2 * PERIOD, 12) == pytest.approx(3.0, abs=1e-9)
    assert rfmeas.window_peak_to_peak(time, triangle, 2 * PERIOD, 12) == pytest.approx(
        3.0 - 1.125, abs=1e-9)


# PHASE

def test_wrap_is_half_open():
    assert rfmeas.wrap_deg(180.0) == 180.0
    assert rfmeas.wrap_deg(-180.0) == 180.0
    assert rfmeas.wrap_deg(181.0) == pytest.approx(-179.0)
    assert rfmeas.wrap_deg(-541.0) == pytest.approx(179.0)


def test_phase_across_the_wrap():
    reference = np.exp(1j * np.radians(-170.0))
    output = np.exp(1j * np.radians(175.0))
    assert rfmeas.phase_deg(output, reference) == pytest.approx(-15.0)


@pytest.mark.parametrize("phases, spread", [
    ([179.0, -179.0], 2.0),
    ([-179.0, 179.0], 2.0),
    ([10.0, -5.0, 3.0], 15.0),
    ([-5.0, 3.0, 10.0], 15.0),
    ([175.0, 178.0, -177.0, 179.0], 8.0),
])
def test_phase_spread(phases, spread):
    assert rfmeas.phase_spread_deg(phases) == pytest.approx(spread)


# POWER, GATE AND OUTPUT

def test_power_of_one_volt_peak_into_50_ohm():
    assert rfmeas.sine_power(1.0) == pytest.approx(0.01)
    assert rfmeas.dbm(rfmeas.sine_power(1.0)) == pytest.approx(10.0)


@pytest.mark.parametrize("amplitude, passes", [
    (1.12, True),
    (1.12 * 10 ** (-2.9 / 20), True),
    (1.12 * 10 ** (2.9 / 20), True),
    (1.12 * 10 ** (-4 / 20), False),
    (1.12 * 10 ** (3.5 / 20), False),
    (0.0, False),
])
def test_amplitude_gate(amplitude, passes):
    reason = rfmeas.amplitude_gate(amplitude, 1.12)
    assert (reason is None) == passes
    if not passes:
        assert "1.12 V" in reason


def test_figure_line():
    assert rfmeas.figure_line("pout_1v8_dbm", 10.98412345) == "pout_1v8_dbm = 10.9841"
    assert rfmeas.figure_line("phase_0v5_deg", -0.0) == "phase_0v5_deg = 0"
    with pytest.raises(MeasurementError):
        rfmeas.figure_line("de_1v8_pct", float("nan"))


# PLAIN NUMBER ROWS

def test_read_rows_known(tmp_path):
    path = tmp_path / "rows.txt"
    path.write_text("# venv_v amplitude_v\n\n0.5 0.33\n  1.8 1.18\n")
    rows = rfmeas.read_rows(path, 2)
    assert rows.shape == (2, 2)
    assert rows[1, 0] == pytest.approx(1.8)
    assert rows[0, 1] == pytest.approx(0.33)


@pytest.mark.parametrize("text", ["0.5 0.33\n0.6\n", "0.5 0.33\n0.6 x\n", "0.5 0.33\n0.6 nan\n",
                                  "0.5 0.33\n0.6 0.4 0.1\n"])
def test_read_rows_garbled(tmp_path, text):
    path = tmp_path / "rows.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError, match="line 2: expected 2 numbers"):
        rfmeas.read_rows(path, 2)


def test_read_rows_missing(tmp_path):
    with pytest.raises(MeasurementError, match="cannot read"):
        rfmeas.read_rows(tmp_path / "absent.txt", 2)


# DETECTOR LAW

def test_reading_law_is_360_deg_per_supply():
    assert rfmeas.volts_to_deg(0.9, 1.8) == pytest.approx(180.0)
    assert rfmeas.volts_to_deg(0.45, 1.62) == pytest.approx(100.0)


@pytest.mark.parametrize("lead, reads", [(30.0, 30.0), (-30.0, 330.0), (180.0, 180.0)])
def test_detector_reads_the_reference_lag(lead, reads):
    signal = np.exp(1j * np.radians(lead + 10.0))
    reference = np.exp(1j * np.radians(10.0))
    assert rfmeas.detector_phase_deg(signal, reference) == pytest.approx(reads, abs=1e-9)


@pytest.mark.parametrize("duty", [0.3, 0.5, 0.62])
def test_duty_of_a_square(duty):
    time = np.linspace(0.0, 20 / rfmeas.F0, 20001)
    phase = (time * rfmeas.F0) % 1.0
    signal = np.where(phase < duty, 1.8, 0.0)
    supply = np.full_like(time, 1.8)
    assert rfmeas.duty_pct(time, signal, supply, 2 / rfmeas.F0, 12) == pytest.approx(
        100 * duty, abs=0.3)
