"""Datasheet curves from a sign-off run's folders: python3 -m leoquietpad.figures SPEC_DIR OUT_DIR RUN"""

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from leoquietpad import measure, prbs  # noqa: E402
from leoquietpad.measure import MeasureError  # noqa: E402
from leoquietpad.post import BIAS_PROBE, load  # noqa: E402

NS = 1e-9
CORNERS = {"tt": 3.3, "ss_hot": 3.0, "ss_cold": 3.0, "ff_cold": 3.6}
CORE = {"tt": 1.8, "ss_hot": 1.71, "ss_cold": 1.71, "ff_cold": 1.89}
COLOURS = {"tt": "tab:green", "ss_hot": "tab:red", "ss_cold": "tab:blue", "ff_cold": "tab:purple"}


def run_folder(spec_dir, bench, corner):
    folder = os.path.join(spec_dir, bench, corner)
    if not os.path.isdir(folder):
        raise MeasureError(f"no run folder {folder}")
    return folder


def first_edge(t, v, vdd, kind):
    found = [edge for edge in measure.edges(t, v, 0.0, vdd) if edge["kind"] == kind]
    if not found:
        raise MeasureError(f"no {kind} edge in the record")
    return found[0]


# EDGES AT EVERY CORNER

def edges_figure(spec_dir, path, run):
    figure, axes = plt.subplots(1, 2, sharey=True, figsize=(8, 3.4), dpi=90)
    for corner, vdd in CORNERS.items():
        data = load(run_folder(spec_dir, "switching", corner), "switching.txt", ["v(load0)"])
        t = data["time"]
        for axis, kind in zip(axes, ("fall", "rise")):
            edge = first_edge(t, data["v(load0)"], vdd, kind)
            window = (t > edge["t50"] - 8 * NS) & (t < edge["t50"] + 12 * NS)
            axis.plot((t[window] - edge["t50"]) / NS, data["v(load0)"][window] / vdd, lw=1,
                      color=COLOURS[corner], label=f"{corner} {edge['duration'] / NS:.2f} ns")
    for axis, kind in zip(axes, ("falling", "rising")):
        axis.axhline(0.2, color="grey", lw=0.5, ls=":")
        axis.axhline(0.8, color="grey", lw=0.5, ls=":")
        axis.set_title(f"DQ0 load, {kind} edge (20-80 %)", fontsize=9)
        axis.set_xlabel("time from 50 % (ns)")
        axis.legend(fontsize=7)
    axes[0].set_ylabel("V / VDDIO")
    figure.suptitle(f"Edges at every corner, switching bench, {run}", fontsize=9)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


# WAKE-UP TIMELINE

def wake_figure(spec_dir, path, run, corner="tt"):
    folder = run_folder(spec_dir, "wake", corner)
    names = ["v(pd)", "v(rdy)", "v(en)", "v(xdut.enh)", "v(load0)", BIAS_PROBE]
    data = load(folder, "wake.txt", names)
    t = data["time"]
    release = measure.crossings(t, data["v(pd)"], CORE[corner] / 2, -1)
    if len(release) == 0:
        raise MeasureError("PD is never released in the wake record")
    start = release[0] - 50 * NS
    window = (t >= start) & (t <= release[0] + 450 * NS)
    x = (t[window] - release[0]) / NS
    figure, (logic, current, pad) = plt.subplots(3, 1, sharex=True, figsize=(8, 5.2), dpi=90,
                                                 gridspec_kw={"height_ratios": [1.3, 1, 1.2]})
    for offset, name, label in ((6, "v(pd)", "PD"), (4, "v(rdy)", "RDY"), (2, "v(en)", "EN"),
                                (0, "v(xdut.enh)", "ENH (3.3 V)")):
        level = data[name][window]
        logic.plot(x, offset + level / max(float(np.max(np.abs(data[name]))), 1e-3), lw=1)
        logic.text(x[0], offset + 0.3, label, fontsize=7)
    logic.set_yticks([])
    current.plot(x, np.abs(data[BIAS_PROBE][window]) * 1e6, lw=1, color="tab:orange")
    current.set_ylabel("bias leg (uA)")
    pad.plot(x, data["v(load0)"][window], lw=1)
    pad.set_ylabel("DQ0 load (V)")
    pad.set_xlabel("time from PD release (ns)")
    figure.suptitle(f"Wake-up at {corner}: PD, RDY, EN, bias current, first edges; wake bench, {run}",
                    fontsize=9)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


# PRBS7 EYE

def eye_figure(spec_dir, path, run, corners=("ss_cold", "ff_cold")):
    figure, axes = plt.subplots(1, len(corners), sharey=True, figsize=(8, 3.4), dpi=90)
    period = prbs.BIT_NS * NS
    for axis, corner in zip(axes, corners):
        vdd = CORNERS[corner]
        data = load(run_folder(spec_dir, "prbs", corner), "prbs.txt", ["v(load0)", "v(load1)"])
        t = data["time"]
        for n, bits in enumerate(prbs.streams()):
            v = data[f"v(load{n})"]
            errors, latency, _ = measure.bit_errors(t, v, bits, prbs.LEAD_NS * NS, period, vdd / 2,
                                                    len(prbs.PREAMBLE))
            if errors == len(bits):
                raise MeasureError(f"load{n} at {corner} does not follow its bits")
            first = prbs.LEAD_NS * NS + len(prbs.PREAMBLE) * period + latency
            last = prbs.LEAD_NS * NS + len(bits) * period + latency
            for k in range(int((last - first) / period) - 1):
                start = first + k * period
                window = (t >= start) & (t <= start + 2 * period)
                axis.plot((t[window] - start) / NS - prbs.BIT_NS / 2, v[window], lw=0.4,
                          color="tab:blue" if n == 0 else "tab:orange", alpha=0.35)
        axis.axhline(vdd / 2, color="grey", lw=0.5, ls=":")
        axis.set_title(f"{corner}, both loads", fontsize=9)
        axis.set_xlabel("time in the bit (ns)")
    axes[0].set_ylabel("load (V)")
    figure.suptitle(f"PRBS7 eye at 50 Mb/s, prbs bench, {run}", fontsize=9)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv):
    if len(argv) != 4:
        print("usage: python3 -m leoquietpad.figures SPEC_DIR OUT_DIR RUN", file=sys.stderr)
        return 2
    spec_dir, out_dir, run = argv[1:]
    edges_figure(spec_dir, os.path.join(out_dir, "edges_corners.png"), run)
    wake_figure(spec_dir, os.path.join(out_dir, "wake_tt.png"), run)
    eye_figure(spec_dir, os.path.join(out_dir, "prbs_eye.png"), run)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
