import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import model_check_post  # noqa: E402
from rfmeas import MeasurementError  # noqa: E402

KNOWN_TABLE = ROOT / "tests" / "cases" / "model_table_known.txt"


def test_known_answers(tmp_path):
    venvs = [0.5, 0.75, 1.4, 1.8, 0.25, 2.0]
    rows = model_check_post.run_model(KNOWN_TABLE, venvs, tmp_path,
                                      phases=[0.0, 10.0, 0.0, 0.0, 0.0, -5.0])
    expected = np.array([
        [0.5, 0.30, -20.0, 80.0],
        [0.75, 0.475, -11.0, 78.0],
        [1.4, 0.915, -20.0, 73.0],
        [1.8, 1.18, -18.0, 70.0],
        [0.25, 0.15, -20.0, 80.0],
        [2.0, 1.18 * 2.0 / 1.8, -23.0, 70.0],
    ])
    assert rows == pytest.approx(expected, abs=1e-9)


def test_dynamic_bench(tmp_path):
    program = tmp_path / "polar_pa_model_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "polar_pa_model_tb", "-o", str(program),
                    str(ROOT / "model" / "polar_pa_model.sv"),
                    str(ROOT / "tests" / "rtl" / "polar_pa_model_tb.sv")], check=True, cwd=ROOT)
    result = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True,
                            cwd=ROOT)
    assert result.returncode == 0
    assert "failures = 0" in result.stdout.splitlines(), result.stdout


@pytest.mark.parametrize("text, message", [
    (None, "cannot open"),
    ("# one row\n0.5 0.3 -20 80\n", "1 rows"),
    ("0.5 0.3 -20 80\n1.0 0.6 -21 x\n", "bad_table.txt:2"),
    ("0.5 0.3 -20 80\n1.0 0.6 -21 79 5\n", "bad_table.txt:2"),
    ("0.5 0.3 -20 80\n1.0 0.6 -21\n", "bad_table.txt:2"),
    ("# header\n0.5 0.3 -20 80\n1.0 0.6 -21 79\n1.0 0.7 -22 78\n", "bad_table.txt:4"),
    ("0.5 0.3 -20 80\n1.0 0.6 -21 79\n0.9 0.7 -22 78\n", "bad_table.txt:3"),
])
def test_bad_table_stops(tmp_path, text, message):
    table = tmp_path / "bad_table.txt"
    if text is not None:
        table.write_text(text)
    with pytest.raises(MeasurementError, match="FATAL") as failure:
        model_check_post.run_model(table, [0.6, 0.8], tmp_path)
    assert message in str(failure.value)
    assert "bad_table.txt" in str(failure.value)
