"""PNG of the PRBS bench's loads and shared ground: python3 -m leoquietpad.plot WRDATA PNG"""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from leoquietpad.post import load  # noqa: E402


def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m leoquietpad.plot WRDATA PNG", file=sys.stderr)
        return 2
    folder, _, name = argv[1].rpartition("/")
    data = load(folder or ".", name, ["v(load0)", "v(load1)", "v(vss_die)"])
    t = data["time"] * 1e9
    figure, (loads, ground) = plt.subplots(2, 1, sharex=True, figsize=(8, 4.5), dpi=90,
                                           gridspec_kw={"height_ratios": [2, 1]})
    loads.plot(t, data["v(load0)"], lw=0.8, label="DQ0 load")
    loads.plot(t, data["v(load1)"], lw=0.8, label="DQ1 load")
    loads.set_ylabel("V")
    loads.legend(loc="upper right", fontsize=8)
    ground.plot(t, data["v(vss_die)"] * 1e3, lw=0.8, color="tab:red")
    ground.set_ylabel("VSSIO (mV)")
    ground.set_xlabel("time (ns)")
    figure.suptitle("PRBS7 at 50 Mb/s, both pads, tt (pull-down slice extracted)", fontsize=10)
    figure.tight_layout()
    figure.savefig(argv[2])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
