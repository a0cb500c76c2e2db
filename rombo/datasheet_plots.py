"""Main curves of the datasheet, from a run folder of signoff."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from .datasheet import RunError, read_values  # noqa: E402
from .spicedata import read_wrdata  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
LINES = {"tt": "-", "ss_cold": "--", "ff_hot": ":"}
MARKERS = {"tt": "o", "ss_cold": "s", "ff_hot": "^"}


def style(corner, marks=True):
    """Colour, line and marker of a corner, so that curves lying on one another stay apart."""
    result = {"color": COLOURS[corner], "ls": LINES[corner], "lw": 1.3, "label": corner}
    if marks:
        result |= {"marker": MARKERS[corner], "markevery": 0.1, "markersize": 4,
                   "markerfacecolor": "none"}
    return result


def legend_above(figure, axes):
    """Corners in one row above the plot, clear of every curve."""
    handles, labels = axes.get_legend_handles_labels()
    figure.legend(handles, labels, loc="upper center", ncol=len(labels), fontsize=8, frameon=False)
    figure.tight_layout(rect=(0, 0, 1, 0.93))


def table(spec, bench, corner, name):
    path = Path(spec) / bench / corner / name
    if not path.is_file():
        raise RunError(f"{path}: missing")
    return read_wrdata(path)


def gain_phase(spec, picture):
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.5, 4.5))
    for corner in CORNERS:
        data = table(spec, "amp_ac", corner, "amp_ac.txt")
        phase = np.degrees(np.unwrap(data["vp(out)"]))
        # the channel inverts, so midband is placed at 180 degrees
        phase -= 360 * np.round((phase[len(phase) // 2] - 180) / 360)
        top.semilogx(data["frequency"], data["vdb(out)"], **style(corner))
        bottom.semilogx(data["frequency"], phase, **style(corner))
    top.set_ylabel("gain (dB)")
    top.set_ylim(20, 50)
    top.grid(alpha=0.3, which="both")
    bottom.set_ylabel("phase (deg)")
    bottom.set_xlabel("frequency (Hz)")
    bottom.grid(alpha=0.3, which="both")
    legend_above(figure, top)
    figure.savefig(picture, dpi=100)
    plt.close(figure)


def noise_density(spec, picture):
    # tt and ff_hot lie within a few percent of each other, so a second panel gives each corner
    # against tt
    figure, (axes, ratio) = plt.subplots(2, 1, sharex=True, figsize=(6.5, 4.6), height_ratios=[2, 1])
    spectra = {corner: table(spec, "amp_noise", corner, "amp_noise.txt") for corner in CORNERS}
    typical = spectra["tt"]
    for corner, data in spectra.items():
        if not np.array_equal(data["frequency"], typical["frequency"]):
            raise RunError(f"amp_noise at {corner} has other frequencies than at tt")
        axes.loglog(data["frequency"], 1e9 * data["inoise_spectrum"], **style(corner))
        ratio.semilogx(data["frequency"], 100 * (data["inoise_spectrum"] / typical["inoise_spectrum"] - 1),
                       **style(corner))
    axes.set_ylabel("input-referred (nV/rtHz)")
    axes.grid(alpha=0.3, which="both")
    ratio.set_ylabel("against tt (%)")
    ratio.set_xlabel("frequency (Hz)")
    ratio.grid(alpha=0.3, which="both")
    legend_above(figure, axes)
    figure.savefig(picture, dpi=100)
    plt.close(figure)


def hp_corner(values, picture):
    entries = read_values(values)
    figure, (left, right) = plt.subplots(1, 2, figsize=(7, 3.2), sharey=True)
    for corner in CORNERS:
        points = sorted((e.temp, e.value) for e in entries
                        if e.row == "hp_corner" and e.corner == corner and e.temp is not None)
        if not points:
            raise RunError(f"{values}: no hp_corner values at {corner}")
        left.plot(*zip(*points), **(style(corner, marks=False) | {"marker": MARKERS[corner]}))
        for offset, temp in ((-0.15, 0.0), (0.15, 50.0)):
            samples = [e.value for e in entries if e.row == "hp_corner_mismatch"
                       and e.corner == corner and e.temp == temp]
            if not samples:
                raise RunError(f"{values}: no mismatch samples at {corner}, {temp:g} C")
            where = CORNERS.index(corner) + offset
            right.plot(np.full(len(samples), where), samples, "_", color=COLOURS[corner],
                       markersize=10)
    for axes in (left, right):
        axes.axhline(0.1, color="k", lw=0.8, ls="--")
        axes.axhline(1.0, color="k", lw=0.8, ls="--")
        axes.set_yscale("log")
        axes.grid(alpha=0.3, which="both")
    left.set_xlabel("temperature (C)")
    left.set_ylabel("high-pass corner (Hz)")
    left.set_title("nominal", fontsize=9)
    right.set_xticks(range(len(CORNERS)), [f"{c}\n0 / 50 C" for c in CORNERS], fontsize=8)
    right.set_title("16 mismatch samples", fontsize=9)
    legend_above(figure, left)
    figure.savefig(picture, dpi=100)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", help="the spec folder of a signoff run")
    parser.add_argument("--doc", default="doc")
    args = parser.parse_args(argv)
    spec, doc = Path(args.spec), Path(args.doc)
    gain_phase(spec, doc / "gain_phase.png")
    noise_density(spec, doc / "noise_density.png")
    hp_corner(spec / "values.csv", doc / "hp_corner.png")


if __name__ == "__main__":
    try:
        main()
    except (RunError, ValueError) as error:
        sys.exit(f"datasheet_plots: {error}")
