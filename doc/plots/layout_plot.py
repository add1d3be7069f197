#!/usr/bin/env python3
"""Writes doc/plots/layout_dfe_slice.png from build/layout/dfe_slice.gds."""
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[2]
GDS = ROOT / "build" / "layout" / "dfe_slice.gds"
OUTPUT = Path(__file__).with_name("layout_dfe_slice.png")
LAYER_PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
WIDTH = 1200
HEIGHT = 720


def main():
    if not GDS.is_file():
        sys.exit(f"{GDS} is missing; run make layout first")
    if not LAYER_PROPERTIES.is_file():
        sys.exit(f"{LAYER_PROPERTIES} is missing")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(str(GDS))
    view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()

    layout = view.active_cellview().layout()
    top = layout.top_cell()
    if top is None or top.name != "dfe_slice":
        sys.exit(f"{GDS} has no single top cell dfe_slice")
    view.zoom_box(top.dbbox().enlarged(0.5, 0.5))

    view.save_image(str(OUTPUT), WIDTH, HEIGHT)
    print(f"wrote {OUTPUT} ({OUTPUT.stat().st_size // 1024} kB)")


if __name__ == "__main__":
    main()
