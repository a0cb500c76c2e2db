#!/usr/bin/env python3
"""Generate doc/rf_seq_layout.png from the routed sequencer that scripts/seq_flow.py leaves."""

import argparse
import os
import sys
from pathlib import Path

import klayout.lay as lay

GDS = Path("build/seq_flow/results/ihp-sg13g2/rf_seq/base/6_final.gds")
PNG = Path("doc/rf_seq_layout.png")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds", nargs="?", type=Path, default=GDS)
    parser.add_argument("-o", "--output", type=Path, default=PNG)
    parser.add_argument("--size", type=int, default=800)
    arguments = parser.parse_args()

    if not arguments.gds.is_file():
        sys.exit(f"seq_layout_png: no {arguments.gds}, run scripts/seq_flow.py first")
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        sys.exit("seq_layout_png: FLOW_HOME is not set")

    view = lay.LayoutView()
    view.load_layout(str(arguments.gds), True)
    view.load_layer_props(str(Path(flow_home) / "platforms/ihp-sg13g2/sg13g2.lyp"))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()

    # the power grid's TopMetal1 and TopMetal2 would cover the cells and the routing
    for layer in view.each_layer():
        if layer.source_layer in (126, 134):
            layer.visible = False

    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(arguments.output), arguments.size, arguments.size)


if __name__ == "__main__":
    main()
