#!/usr/bin/env python3
"""Picture of a drawn or routed cell from its GDS, with its pin names and a scale bar."""

import argparse
import os
import re
import sys
import tempfile
from pathlib import Path

import klayout.db as db
import klayout.lay as lay
import matplotlib
from PIL import Image

matplotlib.use("Agg")
import matplotlib.image as mpimg  # noqa: E402
import matplotlib.pyplot as plt  # noqa: E402

PIN_DATATYPE = 25
PIXELS_PER_UM = 3
MARGIN_UM = 6
SCALE_BARS_UM = (10, 20, 50, 100)
COLOURS = 64


class PictureError(Exception):
    pass


def subckt_ports(netlist, cell):
    pattern = re.compile(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", re.IGNORECASE | re.MULTILINE)
    match = pattern.search(Path(netlist).read_text())
    if not match:
        raise PictureError(f"{netlist}: no .subckt {cell}")
    return set(match.group(1).split())


def pin_labels(layout, top, ports, hidden_layers):
    """Top-level labels on pin layers, one position a name, kept to ports when they are given."""
    labels = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype != PIN_DATATYPE or info.layer in hidden_layers:
            continue
        for shape in top.shapes(index).each():
            if not shape.is_text():
                continue
            name = shape.text_string
            if ports is not None and name not in ports:
                continue
            point = shape.text_dpos
            labels.setdefault(name, (point.x, point.y))
    if ports is not None:
        missing = sorted(ports - set(labels))
        if missing:
            raise PictureError(f"no pin label for {', '.join(missing)}")
    if not labels:
        raise PictureError("no pin labels on the top cell")
    return labels


def render(gds, cell, hidden_layers, layer_properties):
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(cell) if cell else layout.top_cell()
    if top is None:
        raise PictureError(f"{gds}: no cell {cell}")
    box = top.dbbox().enlarged(MARGIN_UM, MARGIN_UM)

    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    if layer_properties:
        view.load_layer_props(str(layer_properties))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()
    for layer in view.each_layer():
        if layer.source_layer in hidden_layers:
            layer.visible = False
    width = round(box.width() * PIXELS_PER_UM)
    height = round(box.height() * PIXELS_PER_UM)
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "view.png"
        view.save_image_with_options(str(path), width, height, 0, 0, 0, box, False)
        image = mpimg.imread(path)
    return layout, top, box, image


def scale_bar_length(width_um):
    fitting = [length for length in SCALE_BARS_UM if length <= width_um / 4]
    return fitting[-1] if fitting else SCALE_BARS_UM[0]


def overlapping(labels, width, height):
    """Names whose boxes, width per character by height, would overlap another label's."""
    names = sorted(labels)
    crowded = set()
    for index, first in enumerate(names):
        for second in names[index + 1:]:
            (x1, y1), (x2, y2) = labels[first], labels[second]
            reach = width * (len(first) + len(second)) / 2 + width
            if abs(x1 - x2) < reach and abs(y1 - y2) < height:
                crowded.update((first, second))
    return crowded


def column(points, spacing, bottom, top):
    """Heights for labels in a column beside the cell, in the order of their pins, spacing apart."""
    order = sorted(points, key=lambda name: -points[name])
    heights = {}
    level = top
    for name in order:
        level = min(points[name], level)
        heights[name] = level
        level -= spacing
    if level + spacing < bottom:
        shift = bottom - (level + spacing)
        heights = {name: height + shift for name, height in heights.items()}
    return heights


def draw(image, box, labels, title, picture, inches):
    um_per_inch = box.width() / inches
    character = 8 / 72 * 0.62 * um_per_inch
    line = 8 / 72 * 1.5 * um_per_inch
    crowded = overlapping(labels, character, line)
    side = max((len(name) for name in crowded), default=0) * character + 3 * MARGIN_UM if crowded else 0
    right = box.right + side

    aspect = box.height() / (right - box.left)
    figure, axes = plt.subplots(figsize=(inches * (right - box.left) / box.width(),
                                         inches * (right - box.left) / box.width() * aspect + 0.6))
    axes.imshow(image, extent=(box.left, box.right, box.bottom, box.top), interpolation="antialiased")

    style = {"boxstyle": "round,pad=0.15", "fc": "white", "ec": "0.3", "lw": 0.5, "alpha": 0.9}
    for name, (x, y) in sorted(labels.items()):
        if name not in crowded:
            axes.annotate(name, (x, y), fontsize=8, ha="center", va="center", bbox=style)
    heights = column({name: labels[name][1] for name in crowded}, line,
                     box.bottom + line, box.top - line)
    for name, height in heights.items():
        axes.annotate(name, labels[name], xytext=(box.right + 2 * MARGIN_UM, height), fontsize=8,
                      ha="left", va="center", bbox=style,
                      arrowprops={"arrowstyle": "-", "color": "0.3", "lw": 0.6})

    length = scale_bar_length(box.width())
    x0 = box.left + MARGIN_UM / 2
    y0 = box.bottom + MARGIN_UM / 3
    axes.plot([x0, x0 + length], [y0, y0], color="black", lw=3, solid_capstyle="butt")
    axes.text(x0 + length / 2, y0 + MARGIN_UM / 4, f"{length} um", ha="center", va="bottom",
              fontsize=8, bbox={"fc": "white", "ec": "none", "pad": 0.5})

    axes.set_xlim(box.left, right)
    axes.set_ylim(box.bottom, box.top)
    axes.set_axis_off()
    axes.set_title(title, fontsize=9)
    figure.tight_layout(pad=0.2)
    with tempfile.TemporaryDirectory() as folder:
        full = Path(folder) / "full.png"
        figure.savefig(full, dpi=100)
        plt.close(figure)
        # a palette keeps the dithered fills of the layers small
        with Image.open(full) as drawn:
            drawn.convert("RGB").quantize(colors=COLOURS, method=Image.Quantize.FASTOCTREE).save(
                picture, optimize=True)


def rename(labels, pairs):
    """Labels under the names that the pin table gives, every renamed label being there."""
    result = dict(labels)
    for pair in pairs:
        old, equals, new = pair.partition("=")
        if not equals or not old or not new:
            raise PictureError(f"--rename {pair!r} is not LABEL=PIN")
        if old not in result:
            raise PictureError(f"no pin label {old} to rename")
        result[new] = result.pop(old)
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", type=Path)
    parser.add_argument("-o", "--output", type=Path, required=True)
    parser.add_argument("--cell", help="the cell to draw, by default the top cell")
    parser.add_argument("--netlist", type=Path, help="keep only the labels of this cell's .subckt ports")
    parser.add_argument("--layers", type=Path, help="KLayout layer properties")
    parser.add_argument("--hide", type=int, action="append", default=[], help="a GDS layer to leave out")
    parser.add_argument("--inches", type=float, default=6.0, help="width of the picture")
    parser.add_argument("--rename", action="append", default=[], metavar="LABEL=PIN",
                        help="show a label under the pin table's name")
    args = parser.parse_args(argv)

    if not args.gds.is_file():
        raise PictureError(f"no {args.gds}")
    layers = args.layers
    if layers is None:
        layers = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    if not layers.is_file():
        raise PictureError(f"no layer properties {layers}")

    layout, top, box, image = render(args.gds, args.cell, set(args.hide), layers)
    ports = subckt_ports(args.netlist, top.name) if args.netlist else None
    labels = rename(pin_labels(layout, top, ports, set(args.hide)), args.rename)
    title = f"{top.name}, {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um"
    args.output.parent.mkdir(parents=True, exist_ok=True)
    draw(image, box, labels, title, args.output, args.inches)


if __name__ == "__main__":
    try:
        main()
    except PictureError as error:
        sys.exit(f"layout_png: {error}")
