import math
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RUN = ROOT / "tests" / "cases" / "sheet" / "run"
sys.dont_write_bytecode = True
sys.path.insert(0, str(ROOT / "doc"))

import runfolder  # noqa: E402
from runfolder import RunError  # noqa: E402


# FIGURES OF A RUN

def test_figures_skip_notes():
    figures = runfolder.read_figures(RUN / "spec" / "pa_sweep" / "ss_hot" / "post.log")
    assert figures["pout_1v8_dbm"] == 9.77
    assert figures["phase_0v5_deg"] == -91.0
    assert not any(name.startswith("note") for name in figures)


def test_garbled_figure_fails(tmp_path):
    log = tmp_path / "post.log"
    log.write_text("pout_1v8_dbm = 9.77\nde_1v8_pct = 3x7\n")
    with pytest.raises(RunError, match="line 2"):
        runfolder.read_figures(log)


def test_missing_log_fails(tmp_path):
    with pytest.raises(RunError, match="cannot read"):
        runfolder.read_figures(tmp_path / "post.log")


def test_points_of_a_bench():
    assert runfolder.point_name("ss_hot_sample_12") == ("ss_hot", 12)
    assert runfolder.point_name("ss_hot") == ("ss_hot", None)
    runs = runfolder.bench_runs(RUN, "det_track")
    assert ("ss_hot", 2) in runs and len(runs) == 6
    assert runfolder.bench_runs(RUN, "seq_flow") == {}


# ENVELOPE SWEEP

def test_sweep_curves_known_answer():
    figures = runfolder.read_figures(RUN / "spec" / "pa_sweep" / "tt" / "post.log")
    curves = runfolder.sweep_curves(figures)
    # 0 dBm into 50 ohm is 0.316 V peak
    assert curves["amplitude"][0.5] == pytest.approx(math.sqrt(0.1), rel=1e-9)
    assert curves["amplitude"][1.8] == pytest.approx(math.sqrt(0.1 * 10 ** 1.14), rel=1e-9)
    assert curves["phase"] == {0.5: -20.0, 1.0: -20.5, 1.8: -18.0}
    assert curves["efficiency"] == {0.5: 23.6, 1.0: 27.2, 1.8: 37.6}
    assert curves["pout"] == {0.5: 0.0, 1.0: 5.9, 1.8: 11.4}


# MODEL FILES

def test_model_known_rows():
    model = runfolder.read_model(RUN / "spec" / "model_check" / "tt")
    assert len(model["curve"]["venv_v"]) == 14
    assert model["curve"]["amplitude_v"][0] == pytest.approx(0.3275)
    assert model["points"]["venv_v"][1] == pytest.approx(0.85)
    assert model["points"]["phase_model_deg"][1] == pytest.approx(-19.475)
    assert model["points"]["phase_transistor_deg"][1] == pytest.approx(-19.675)
    assert list(model["table"]["venv_v"]) == pytest.approx([0.5, 0.9, 1.3, 1.8])
    assert model["table"]["phase_deg"][-1] == pytest.approx(-16.05)


def test_model_absent_is_none():
    assert runfolder.read_model(RUN / "spec" / "model_check" / "ss_hot") is None


def model_copy(tmp_path):
    folder = tmp_path / "tt"
    shutil.copytree(RUN / "spec" / "model_check" / "tt", folder)
    return folder


def test_model_without_its_points_fails(tmp_path):
    folder = model_copy(tmp_path)
    (folder / "model_points.txt").unlink()
    with pytest.raises(RunError, match="model_points.txt is missing"):
        runfolder.read_model(folder)


@pytest.mark.parametrize("text, words", [
    ("# header\n0.5 0.33 -20\n0.6 0.39 -20.1 75\n", "line 2"),
    ("0.5 0.33 -20 75\n0.6 0.39 x 75\n", "line 2"),
    ("0.6 0.33 -20 75\n0.5 0.39 -20.1 75\n", "does not rise"),
    ("# header\n0.5 0.33 -20 75\n", "at least 2"),
])
def test_garbled_model_fails(tmp_path, text, words):
    folder = model_copy(tmp_path)
    (folder / "model_curve.txt").write_text(text)
    with pytest.raises(RunError, match=words):
        runfolder.read_model(folder)


# DETECTOR TRACKING

def test_tracking_point_follows_the_law():
    figures = {"phase_change_deg": 1.4, "reading_0v5_deg": 173.0, "reading_1v8_deg": 171.85,
               "track_err_deg": 2.55}
    point = runfolder.tracking_point(figures, "tt sample 1")
    assert point["sign"] == 1
    assert point["reading"] == pytest.approx(-1.15)


def test_tracking_without_error_has_no_sign():
    figures = runfolder.read_figures(RUN / "spec" / "det_track" / "ss_hot_sample_2" / "post.log")
    point = runfolder.tracking_point(figures, "ss_hot sample 2")
    assert point["sign"] is None and point["reading"] == pytest.approx(9.4)


@pytest.mark.parametrize("error", [1.0, 0.25])
def test_tracking_error_that_does_not_fit_fails(error):
    # 0.25 would fit a reading that falls as the phase rises, which this detector never does
    figures = {"phase_change_deg": 1.4, "reading_0v5_deg": 173.0, "reading_1v8_deg": 171.85,
               "track_err_deg": error}
    with pytest.raises(RunError, match="does not fit"):
        runfolder.tracking_point(figures, "tt sample 1")


def test_tracking_without_a_reading_fails():
    with pytest.raises(RunError, match="reading_1v8_deg"):
        runfolder.tracking_point({"phase_change_deg": 1.4, "reading_0v5_deg": 73.0}, "tt")
