"""Draw a built GDS as a small PNG (KLayout's Python module, run with $PYTHON_EXE).

Usage: $PYTHON_EXE docs/layout_png.py build/gds/cspd.gds docs/layout_cspd.png [width_px]
Shows the layers that tell the layout apart: wells, active, poly, rppd bodies, metals 1-5, MIM and
TopMetal1. The figure is generated: its source is the GDS that `make layout` builds.
"""
import sys

import klayout.db as db
import klayout.lay as lay

# (layer, datatype, fill colour, frame colour, dither pattern) drawn bottom to top
LAYERS = [
    (31, 0, 0x80ff80, 0x40a040, 1),    # NWell
    (1, 0, 0x00c000, 0x008000, 0),     # Activ
    (5, 0, 0xff0000, 0xc00000, 0),     # GatPoly
    (128, 0, 0xc06060, 0x803030, 0),   # PolyRes (rppd bodies)
    (8, 0, 0x4040ff, 0x2020c0, 5),     # Metal1
    (10, 0, 0xff8000, 0xc06000, 9),    # Metal2
    (30, 0, 0x00c0c0, 0x008080, 13),   # Metal3
    (50, 0, 0xc000c0, 0x800080, 9),    # Metal4
    (67, 0, 0x808000, 0x606000, 5),    # Metal5
    (36, 0, 0xffc0c0, 0xff0000, 2),    # MIM
    (126, 0, 0x808080, 0x404040, 3),   # TopMetal1
]


def main(argv):
    if len(argv) < 3:
        raise SystemExit("usage: layout_png.py IN.gds OUT.png [width_px]")
    gds, png = argv[1], argv[2]
    width = int(argv[3]) if len(argv) > 3 else 1000
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.clear_layers()
    for layer, dt, fill, frame, dither in LAYERS:
        lp = lay.LayerProperties()
        lp.source = f"{layer}/{dt}@1"
        lp.fill_color = fill
        lp.frame_color = frame
        lp.dither_pattern = dither
        view.insert_layer(view.end_layers(), lp)
    view.max_hier()
    layout = view.cellview(0).layout()
    box = layout.top_cell().dbbox()
    if box.width() <= 0 or box.height() <= 0:
        raise SystemExit(f"{gds}: empty layout")
    box = box.enlarged(box.width() * 0.01, box.width() * 0.01)
    height = max(1, int(width * box.height() / box.width()))
    view.save_image_with_options(png, width, height, 0, 0, 0, box, False)
    print(f"{png}: {width} x {height} px from {gds}")


if __name__ == "__main__":
    main(sys.argv)
