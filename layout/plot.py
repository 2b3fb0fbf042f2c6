# =============================================================================
# plot.py  picture of a drawn core, from the built GDS
# =============================================================================
"""Draws doc/CELL_layout.png from build/layout/CELL.gds with KLayout's own
layout view (run with $PYTHON_EXE layout/plot.py [CELL], CELL maid_core by
default). The PNG is generated: edit layout/maid_core.py, not the picture."""

import pathlib
import sys

import klayout.lay as lay

ROOT = pathlib.Path(__file__).resolve().parent.parent
CELL = sys.argv[1] if len(sys.argv) > 1 else "maid_core"
GDS = ROOT / "build" / "layout" / f"{CELL}.gds"
PNG = ROOT / "doc" / f"{CELL}_layout.png"

# layer, colour: wells and diffusion faint, metals stronger as they rise
LAYERS = [((64, 20), 0xccccff), ((65, 20), 0x66cc66), ((65, 44), 0x99aa55), ((66, 20), 0xdd3333),
          ((68, 20), 0x3366ff), ((69, 20), 0xcc66cc), ((70, 20), 0x00aaaa), ((89, 44), 0xffaa00),
          ((71, 20), 0x888800), ((72, 20), 0x555555)]


def main():
    if not GDS.is_file():
        sys.exit(f"plot: no {GDS.relative_to(ROOT)}; run make layout first")
    view = lay.LayoutView()
    view.load_layout(str(GDS), True)
    view.clear_layers()
    for (layer, datatype), colour in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 0 if layer >= 71 else 5
        props.transparent = True
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    PNG.parent.mkdir(exist_ok=True)
    view.save_image(str(PNG), 600, 1000)
    print(f"plot: wrote {PNG.relative_to(ROOT)} (generated from {GDS.relative_to(ROOT)})")


if __name__ == "__main__":
    main()
