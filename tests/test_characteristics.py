import json
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASE = Path("tests/cases/sheet")
sys.dont_write_bytecode = True
sys.path.insert(0, str(ROOT / "doc"))

from characteristics import short_reason  # noqa: E402


def generate(tmp_path, run=None, core_run=None, pending=None):
    out = tmp_path / "characteristics.rst"
    command = [sys.executable, str(ROOT / "doc" / "characteristics.py"),
               "--run", str(run or ROOT / CASE / "run"),
               "--core-run", str(core_run or ROOT / CASE / "core_run"),
               "--label", "test run of the case folder",
               "--config", str(CASE / "config.toml"),
               "--core-config", str(CASE / "core_config.toml"),
               "--pending", str(pending or CASE / "pending"),
               "--out", str(out)]
    result = subprocess.run(command, capture_output=True, text=True, cwd=ROOT)
    rows = {}
    if result.returncode == 0:
        cells = None
        for line in out.read_text().splitlines():
            if line.startswith("   * - "):
                cells = [line[7:]]
                rows[cells[0].rpartition("``")[0].rpartition("``")[2] or cells[0]] = cells
            elif line.startswith("     - "):
                cells.append(line[7:])
    return result, rows, out


def copy_case(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(ROOT / CASE / "run", run)
    return run


# WORST AND TYPICAL

def test_worst_and_typical_for_min_and_max_rows(tmp_path):
    result, rows, _ = generate(tmp_path)
    assert result.returncode == 0, result.stderr
    assert rows["pout_1v8"][2:4] == ["9.77 dBm (ss_hot)", "11.4 dBm"]
    assert rows["de_0v5"][2:4] == ["22.8 % (ff_cold)", "23.6 %"]
    assert rows["phase_spread"][2:4] == ["4.08 deg (ss_hot)", "2.44 deg"]
    assert rows["amplitude_tracking"][2:4] == ["0.45 dB (ff_cold)", "0.25 dB"]
    assert rows["node_x_peak"][2:4] == ["1.89 V (ff_cold)", "1.69 V"]
    assert rows["core_de_1v8"][2:4] == ["36.5 % (ff_cold)", "37.9 %"]


def test_worst_in_the_other_order(tmp_path):
    run = copy_case(tmp_path)
    values = run / "spec" / "values.csv"
    header, *lines = values.read_text().splitlines()
    values.write_text("\n".join([header] + lines[::-1]) + "\n")
    result, rows, _ = generate(tmp_path, run=run)
    assert result.returncode == 0, result.stderr
    assert rows["pout_1v8"][2] == "9.77 dBm (ss_hot)"
    assert rows["de_0v5"][2] == "22.8 % (ff_cold)"
    assert rows["phase_spread"][2] == "4.08 deg (ss_hot)"
    assert rows["amplitude_tracking"][2] == "0.45 dB (ff_cold)"


def test_row_with_a_gap_is_read_from_the_logs(tmp_path):
    result, rows, _ = generate(tmp_path)
    assert rows["detector_tracking"][2] == (
        "9.85 deg (ss_hot, sample 1); fails at ss_hot sample 2: 1.8 V window: test reading"
        " 119.40 deg is +22.60 deg from the XOR-input phase 96.80 deg (tolerance 20 deg)")
    assert rows["detector_tracking"][3] == "2.55 to 5.9 deg (2 samples)"
    assert rows["detector_startup"][2:4] == [
        "184.5 ns (tt); fails at ss_hot: the test reading still moves 40 ns before the end",
        "184.5 ns"]
    assert rows["model_phase"][2:4] == ["not measured", "no value"]


def test_points_that_fail_alike_are_named_together(tmp_path):
    run = copy_case(tmp_path)
    (run / "spec" / "det_start" / "tt" / "post.log").write_text(
        "note: the test reading still moves 40 ns before the end\n"
        "note: startup_ns is not printed\nfinal_reading_deg = 98\n")
    (run / "spec" / "det_start" / "ff_cold" / "post.log").write_text("final_reading_deg = 77\n")
    result, rows, _ = generate(tmp_path, run=run)
    assert result.returncode == 0, result.stderr
    assert rows["detector_startup"][2:4] == [
        "fails at tt, ss_hot: the test reading still moves 40 ns before the end;"
        " fails at ff_cold: startup_ns is not printed", "fails"]


def test_point_without_a_log_has_no_value(tmp_path):
    run = copy_case(tmp_path)
    (run / "spec" / "det_start" / "ss_hot" / "post.log").unlink()
    result, rows, _ = generate(tmp_path, run=run)
    assert result.returncode == 0, result.stderr
    assert rows["detector_startup"][2] == "184.5 ns (tt); no value at ss_hot"


def test_limits_and_ranges(tmp_path):
    result, rows, _ = generate(tmp_path)
    assert rows["power_total"][1] == "<= 60 mW at tt"
    assert rows["detector_tracking"][1] == "<= 3 deg, 2 samples a corner"
    assert rows["pout_1v8"][1] == ">= 8 dBm"
    assert rows["conventional_cascode_spread"][1:3] == ["none", "2.36 (ss_hot) to 3.85 (tt) deg"]


# SOURCE AND STATUS

def test_source_of_each_row(tmp_path):
    result, rows, _ = generate(tmp_path)
    assert rows["pout_1v8"][4] == "extracted core"
    assert rows["hold_droop"][4] == "schematic"
    assert rows["model_phase"][4] == "model against the extracted core"
    assert rows["sequencer_bench"][4] == "sequencer RTL around the model (Icarus)"
    assert rows["core_de_1v8"][4] == "extracted core"


def test_status_of_each_row(tmp_path):
    result, rows, _ = generate(tmp_path)
    assert rows["pout_1v8"][5] == "met"
    assert rows["detector_startup"][5] == "open: met at tt and ff_cold"
    assert rows["model_phase"][5].startswith("open: the real-number model")
    assert rows["detector_tracking"][5].endswith(" ...")
    assert rows["envelope_step_settling"][5] == "met (stretch)"
    assert rows["conventional_cascode_spread"][5] == "recorded (stretch)"
    assert "(project row)" in rows["hold_droop"][0]
    assert "(core sign-off)" in rows["core_de_1v8"][0]


def test_failed_row_off_the_pending_list_is_missed(tmp_path):
    run = copy_case(tmp_path)
    report = run / "report.json"
    content = json.loads(report.read_text())
    for item in content["checks"]["spec"]["items"]:
        item.pop("pending", None)
    report.write_text(json.dumps(content))
    pending = tmp_path / "pending"
    pending.write_text("polar_pa:spec:model_*   the model is not built yet\n")
    result, rows, _ = generate(tmp_path, run=run, pending=pending)
    assert rows["detector_startup"][5] == "missed"
    assert rows["model_phase"][5] == "open: the model is not built yet"


def test_header_names_script_and_label(tmp_path):
    result, rows, out = generate(tmp_path)
    first = out.read_text().splitlines()[0]
    assert "doc/characteristics.py" in first and "test run of the case folder" in first
    assert "SIGNOFF OPEN" in out.read_text()


def test_short_reason():
    assert short_reason("not built yet; the flow comes later") == "not built yet"
    long = "word " * 40
    assert len(short_reason(long)) <= 94 and short_reason(long).endswith(" ...")


# BAD INPUTS

@pytest.mark.parametrize("name", ["report.json", "spec/values.csv"])
def test_missing_input_fails(tmp_path, name):
    run = copy_case(tmp_path)
    (run / name).unlink()
    result, rows, out = generate(tmp_path, run=run)
    assert result.returncode != 0 and "cannot read" in result.stderr
    assert not out.exists()


def test_garbled_report_fails(tmp_path):
    run = copy_case(tmp_path)
    report = run / "report.json"
    report.write_text(report.read_text()[:200])
    result, _, _ = generate(tmp_path, run=run)
    assert result.returncode != 0 and "not JSON" in result.stderr


def test_report_without_a_row_fails(tmp_path):
    run = copy_case(tmp_path)
    report = run / "report.json"
    report.write_text(report.read_text().replace('"name": "node_x_peak"', '"name": "other"'))
    result, _, _ = generate(tmp_path, run=run)
    assert result.returncode != 0 and "node_x_peak" in result.stderr


def test_garbled_values_fail(tmp_path):
    run = copy_case(tmp_path)
    values = run / "spec" / "values.csv"
    values.write_text(values.read_text().replace("pout_1v8,tt,11.4", "pout_1v8,tt,eleven"))
    result, _, _ = generate(tmp_path, run=run)
    assert result.returncode != 0 and "eleven" in result.stderr


def test_garbled_log_fails(tmp_path):
    run = copy_case(tmp_path)
    (run / "spec" / "det_start" / "tt" / "post.log").write_text("startup_ns = fast\n")
    result, _, _ = generate(tmp_path, run=run)
    assert result.returncode != 0 and "startup_ns = fast" in result.stderr
