import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]


def write_record(path, time, columns):
    """A record in the layout of ngspice wrdata with wr_singlescale and wr_vecnames."""
    names = list(columns)
    table = np.column_stack([time] + [columns[name] for name in names])
    np.savetxt(path, table, fmt="% .7e", header=" ".join(["time"] + names), comments="")
    return path


def run_post(script, path, *options):
    """Run a post script on a record; returns the process and its figures."""
    result = subprocess.run([sys.executable, str(ROOT / "benches" / script), "--data", str(path),
                             *options], capture_output=True, text=True, cwd=ROOT)
    figures = {}
    for line in result.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
    return result, figures
