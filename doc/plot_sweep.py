import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from runfolder import read_figures, sweep_curves  # noqa: E402

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]


def read_curves(log):
    return sweep_curves(read_figures(log))


def main(run_folder, output):
    figure, (phase_axis, power_axis) = plt.subplots(1, 2, figsize=(9, 3.4))
    for corner in CORNERS:
        curves = read_curves(Path(run_folder) / "pa_sweep" / corner / "post.log")
        levels = sorted(curves["phase"])
        reference = curves["phase"][1.8]
        phase_axis.plot(levels, [curves["phase"][level] - reference for level in levels],
                        marker=".", label=corner)
        levels = sorted(curves["pout"])
        power_axis.plot(levels, [curves["pout"][level] for level in levels], marker=".",
                        label=corner)

    phase_axis.set(xlabel="envelope (V)", ylabel="phase against 1.8 V (deg)")
    power_axis.set(xlabel="envelope (V)", ylabel="output power (dBm)")
    for axis in (phase_axis, power_axis):
        axis.grid(True)
        axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(output, dpi=80)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
