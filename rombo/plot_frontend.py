"""Plot of the sampled output over the measured frames of frontend_tran."""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from .frames import MEASURED_SLOTS, SETTLE_AFTER, WARMUP_SLOTS  # noqa: E402
from .measure import crossings  # noqa: E402
from .spicedata import read_wrdata  # noqa: E402


def main(table, picture):
    data = read_wrdata(table)
    t = data["time"]
    edges = crossings(t, data["clk"], float(np.median(data["vddd"])) / 2, +1)
    start, stop = edges[WARMUP_SLOTS], edges[WARMUP_SLOTS + MEASURED_SLOTS]
    inside = (t >= start - 0.5e-6) & (t <= stop + 0.5e-6)
    micro = (t[inside] - start) * 1e6

    figure, (top, clock, sync) = plt.subplots(3, 1, sharex=True, figsize=(7.5, 5.0), height_ratios=[3, 1, 1])
    # the ADC's sampling window, from the settling time to the slot's last edge
    for first, last in zip(edges[WARMUP_SLOTS:WARMUP_SLOTS + MEASURED_SLOTS],
                           edges[WARMUP_SLOTS + 1:WARMUP_SLOTS + MEASURED_SLOTS + 1]):
        top.axvspan((first + SETTLE_AFTER - start) * 1e6, (last - start) * 1e6, color="0.85",
                    lw=0, label="sampling window" if first == start else None)
    top.plot(micro, data["samp"][inside], lw=1.2, color="black", label="sample capacitor")
    for k, line in zip(range(1, 5), ("--", "-.", ":", (0, (5, 1, 1, 1, 1, 1)))):
        top.plot(micro, data[f"out{k}"][inside], lw=0.9, ls=line, label=f"OUT{k}")
    top.set_ylabel("V")
    top.grid(alpha=0.3)
    for axes, name in ((clock, "clk"), (sync, "sync")):
        axes.plot(micro, data[name][inside], lw=0.9, color="black")
        axes.set_ylabel(f"{name.upper()} (V)")
        axes.grid(alpha=0.3)
    sync.set_xlabel("time from the first measured slot (us)")
    # legend beside the axes, clear of the traces
    top.legend(loc="upper left", bbox_to_anchor=(1.01, 1.0), fontsize=7, frameon=False)
    figure.tight_layout()
    figure.savefig(picture, dpi=110)


if __name__ == "__main__":
    main(*sys.argv[1:3])
