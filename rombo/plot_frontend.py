"""Plot of the sampled output over the measured frames of frontend_tran."""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from .frames import WARMUP_SLOTS, MEASURED_SLOTS  # noqa: E402
from .measure import crossings  # noqa: E402
from .spicedata import read_wrdata  # noqa: E402


def main(table, picture):
    data = read_wrdata(table)
    t = data["time"]
    edges = crossings(t, data["clk"], float(np.median(data["vddd"])) / 2, +1)
    start, stop = edges[WARMUP_SLOTS], edges[WARMUP_SLOTS + MEASURED_SLOTS]
    inside = (t >= start - 0.5e-6) & (t <= stop + 0.5e-6)
    micro = (t[inside] - start) * 1e6

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7, 4.5), height_ratios=[3, 1])
    top.plot(micro, data["samp"][inside], lw=1.2, label="sample capacitor")
    for k in range(1, 5):
        top.plot(micro, data[f"out{k}"][inside], lw=0.8, ls="--", label=f"OUT{k}")
    top.set_ylabel("V")
    top.legend(loc="lower right", fontsize=7, ncol=3)
    top.grid(alpha=0.3)
    bottom.plot(micro, data["clk"][inside], lw=0.8, label="CLK")
    bottom.plot(micro, data["sync"][inside], lw=0.8, label="SYNC")
    bottom.set_xlabel("time from the first measured slot (us)")
    bottom.set_ylabel("V")
    bottom.legend(loc="upper right", fontsize=7)
    bottom.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(picture, dpi=110)


if __name__ == "__main__":
    main(*sys.argv[1:3])
