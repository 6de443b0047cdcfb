"""PNG of one corner's model bench, two-pad bounce against the model: python3 -m leoquietpad.plot_model RUN_FOLDER PNG"""

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from leoquietpad import model  # noqa: E402
from leoquietpad.measure import MeasureError  # noqa: E402

NS = 1e-9


def corner_figures(folder):
    """VDDIO, VCCD and corner name from the run's header."""
    values = {}
    with open(os.path.join(folder, "header.spice")) as handle:
        for line in handle:
            for key in ("vdd", "vccd"):
                if line.startswith(f".param {key}="):
                    values[key] = float(line.split("=")[1])
    if set(values) != {"vdd", "vccd"}:
        raise MeasureError(f"{folder}/header.spice: no vdd or vccd")
    return values["vdd"], values["vccd"], os.path.basename(os.path.normpath(folder))


def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m leoquietpad.plot_model RUN_FOLDER PNG", file=sys.stderr)
        return 2
    folder = argv[1]
    try:
        vdd, vccd, corner = corner_figures(folder)
        _, _, pair, predicted = model.predict(os.path.join(folder, "single", "single.txt"),
                                              os.path.join(folder, "bare", "single.txt"),
                                              os.path.join(folder, "together", "single.txt"),
                                              os.path.join(folder, "pair", "pair.txt"), vdd, vccd)
        falls = model.together(model.pair_edges(pair, vccd), 0)
    except (OSError, MeasureError) as error:
        print(f"plot_model: {error}", file=sys.stderr)
        return 1

    figure, axes = plt.subplots(1, len(falls), sharey=True, figsize=(8, 3.2), dpi=90, squeeze=False)
    for axis, time in zip(axes[0], falls):
        shown = (pair["time"] > time - 2 * NS) & (pair["time"] < time + model.BIT - 2 * NS)
        axis.plot((pair["time"][shown] - time) / NS, pair["v(vss_die)"][shown] * 1e3, lw=1.0,
                  label="transistors (two-pad run)")
        shown = (predicted.time > time - 2 * NS) & (predicted.time < time + model.BIT - 2 * NS)
        axis.plot((predicted.time[shown] - time) / NS, predicted.ground[shown] * 1e3, lw=1.0, ls="--",
                  label="model (fitted to one pad)")
        axis.set_xlabel(f"time after the data edge at {time / NS:.0f} ns (ns)")
        axis.grid(alpha=0.3)
    axes[0][0].set_ylabel("VSSIO die - board (mV)")
    axes[0][0].legend(loc="upper right", fontsize=8)
    figure.suptitle(f"Shared-ground bounce, both pads falling, {corner} (model bench, pull-down slice extracted)",
                    fontsize=10)
    figure.tight_layout()
    figure.savefig(argv[2])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
