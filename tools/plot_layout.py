#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plot_layout.py  Writes the routed logic layout PNG
# ---------------------------------------------------------------------------
# Generates doc/flow_routed.png from the final GDS of one flow run. Needs the
# klayout module of $PYTHON_EXE:
#   $PYTHON_EXE tools/plot_layout.py build/flow doc/flow_routed.png

import argparse
import os
import pathlib
import re
import sys

import klayout.lay as lay

PLATFORM = "asap7"
DESIGN   = "rx14_ctrl"

# Routing layers in solid colours. M1, the cell outlines and the cells' own
# layers cover the rows completely and hide the wiring at this scale, so
# they are left out.
LAYER_COLOURS = {
    "M2": 0x4878b8,
    "M3": 0x5aa05a,
    "M4": 0xe08a2c,
    "M5": 0xc83c3c,
    "M6": 0x8c6cbc,
    "M7": 0x8c5a46,
}
SOLID = 0
DRAWN = re.compile(r"^\d+\s*/\s*0\s+(\S+)\s+drawing$")


def final_gds(run):
    path = pathlib.Path(run) / "results" / PLATFORM / DESIGN / "base" / "6_final.gds"
    if not path.is_file():
        raise SystemExit(f"{path} is missing: run 'make flow' first")
    return path


def layer_properties():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise SystemExit("FLOW_HOME is not set")
    path = pathlib.Path(flow_home) / "platforms" / PLATFORM / "KLayout" / f"{PLATFORM}.lyp"
    if not path.is_file():
        raise SystemExit(f"{path} is missing")
    return path


def main():
    parser = argparse.ArgumentParser(description="Routed layout of the lane logic as a PNG")
    parser.add_argument("run", help="flow run folder (WORK_HOME of flow/run.sh)")
    parser.add_argument("png", help="output image")
    parser.add_argument("--width", type=int, default=800, help="image width in pixels")
    args = parser.parse_args()

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(final_gds(args.run)), 0)
    view.load_layer_props(str(layer_properties()))
    view.max_hier()

    shown = set()
    for node in view.each_layer():
        match = DRAWN.match(node.name or "")
        name = match.group(1) if match else None
        node.visible = name in LAYER_COLOURS
        if not node.visible:
            continue
        node.fill_color = LAYER_COLOURS[name]
        node.frame_color = LAYER_COLOURS[name]
        node.dither_pattern = SOLID
        shown.add(name)
    missing = sorted(set(LAYER_COLOURS) - shown)
    if missing:
        raise SystemExit(f"the layer properties hold no {', '.join(missing)}")

    top = view.active_cellview().layout().top_cell()
    box = top.dbbox()
    height = max(1, round(args.width * box.height() / box.width()))
    view.save_image_with_options(args.png, args.width, height, 0, 2, 0, box, False)
    print(f"wrote {args.png} ({args.width} x {height} px)")


if __name__ == "__main__":
    sys.exit(main())
