import sys
from pathlib import Path

import numpy as np
import pytest

sys.dont_write_bytecode = True
ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import ofdm_run  # noqa: E402
from ofdm_record import used_bins  # noqa: E402
from rfmeas import MeasurementError  # noqa: E402

RECORD = ROOT / "tests" / "cases" / "ofdm_record.txt"
SMALL = {"subcarriers": 64, "used": 26, "oversampling": 1, "cyclic_prefix": 16, "symbols": 4,
         "sample_rate_hz": 20e6}


def time_record(spectra, settings):
    """Symbols with their cyclic prefix from one spectrum of used bins each."""
    size = settings["subcarriers"] * settings["oversampling"]
    prefix = settings["cyclic_prefix"] * settings["oversampling"]
    bins = used_bins(size, settings["used"])
    blocks = []
    for values in spectra:
        spectrum = np.zeros(size, complex)
        spectrum[bins] = values
        block = np.fft.ifft(spectrum)
        blocks.append(np.concatenate([block[-prefix:], block]))
    return np.concatenate(blocks)


def test_evm_known_answer():
    # An error of a tenth of the signal's rms, orthogonal to it, is 10 % EVM after
    # any complex gain.
    rng = np.random.default_rng(5)
    shape = (SMALL["symbols"], 2 * SMALL["used"])
    sent = rng.choice([-3.0, -1.0, 1.0, 3.0], shape) + 1j * rng.choice([-3.0, -1.0, 1.0, 3.0], shape)
    error = rng.normal(size=shape) + 1j * rng.normal(size=shape)
    error -= np.vdot(sent, error) / np.vdot(sent, sent) * sent
    error *= 0.1 * np.linalg.norm(sent) / np.linalg.norm(error)
    ideal = time_record(sent, SMALL)
    output = 0.4 * np.exp(0.7j) * time_record(sent + error, SMALL)
    assert ofdm_run.evm_pct(output, ideal, SMALL) == pytest.approx(10.0, abs=1e-6)
    assert ofdm_run.evm_pct(ideal, ideal, SMALL) == pytest.approx(0.0, abs=1e-9)


def tones(rate, count, parts):
    """Sum of on-bin tones of the Welch segment, each (offset_hz, amplitude)."""
    time = np.arange(count) / rate
    return sum(amplitude * np.exp(2j * np.pi * offset * time) for offset, amplitude in parts)


@pytest.mark.parametrize("upper_db, lower_db", [(-30.0, -40.0), (-40.0, -30.0)])
def test_adjacent_levels_known_answer_on_each_side(upper_db, lower_db):
    settings = {"subcarriers": 64, "used": 26, "oversampling": 4, "sample_rate_hz": 80e6}
    rate = settings["sample_rate_hz"]
    bin_hz = rate / ofdm_run.SEGMENT
    samples = tones(rate, 8 * ofdm_run.SEGMENT, [
        (10 * bin_hz, 1.0),
        (ofdm_run.CHANNEL_OFFSET_HZ, 10 ** (upper_db / 20)),
        (-ofdm_run.CHANNEL_OFFSET_HZ, 10 ** (lower_db / 20)),
    ])
    lower, upper = ofdm_run.adjacent_levels_db(*ofdm_run.spectrum(samples, rate), settings)
    assert lower == pytest.approx(lower_db, abs=0.01)
    assert upper == pytest.approx(upper_db, abs=0.01)


def write_table(path, amplitude_0v5):
    path.write_text("# model table of corner tt, written by a test\n"
                    "# venv_v amplitude_v phase_deg reading_deg\n"
                    f"0.5 {amplitude_0v5} -20.0 78.0\n"
                    "1.8 1.8 -21.0 76.0\n")
    return path


def test_proportion_and_corner_of_the_table(tmp_path):
    assert ofdm_run.proportion_db(write_table(tmp_path / "a.txt", 0.5)) == pytest.approx(0.0, abs=1e-9)
    assert ofdm_run.proportion_db(write_table(tmp_path / "b.txt", 1.0)) == \
        pytest.approx(20 * np.log10(2.0), abs=1e-9)
    assert ofdm_run.table_corner(tmp_path / "a.txt") == "tt"


def test_committed_record_reads():
    settings, ideal, venv, phase = ofdm_run.read_record(RECORD)
    assert settings["symbols"] == 48 and settings["used"] == 26
    assert ideal.size == venv.size == phase.size == 48 * (64 + 16) * 4
    assert venv.min() >= 0.5 and venv.max() <= 1.8


def damaged(tmp_path, change):
    lines = RECORD.read_text().splitlines()
    path = tmp_path / "record.txt"
    path.write_text("\n".join(change(lines)) + "\n")
    return path


@pytest.mark.parametrize("change", [
    lambda lines: lines[:-1],                                            # one sample short
    lambda lines: lines[:20] + ["0.1 0.2 nan 3.0"] + lines[21:],         # not a number
    lambda lines: lines[:20] + ["0.1 0.2 0.9"] + lines[21:],             # a field missing
    lambda lines: [line for line in lines if not line.startswith("# used =")],
    lambda lines: [line.replace("# symbols = 48", "# symbols = many") for line in lines],
])
def test_damaged_record_fails(tmp_path, change):
    with pytest.raises(MeasurementError):
        ofdm_run.read_record(damaged(tmp_path, change))


def test_missing_inputs_fail(tmp_path, capsys):
    with pytest.raises(MeasurementError):
        ofdm_run.read_record(tmp_path / "none.txt")
    with pytest.raises(MeasurementError):
        ofdm_run.table_corner(tmp_path / "none.txt")
    status = ofdm_run.main([str(tmp_path / "none.txt"), str(RECORD), str(tmp_path / "plot.png"),
                            str(tmp_path / "model.rst"), "--work", str(tmp_path / "work")])
    assert status == 1
    assert "ofdm_run: error" in capsys.readouterr().err
    assert not (tmp_path / "model.rst").exists()
