"""A PNG of a drawn block from its built GDS (KLayout's Python module, e.g. $PYTHON_EXE):

    $PYTHON_EXE docs/plot_layout.py build/gds/pulsegen.gds pulsegen docs/layout_pulsegen.png

Draws the top cell flattened, one colour per layer, at about 10 pixels per um (at most 1200 pixels wide):
active, poly, Metal1-5, the MIM and TopMetal1, the wells and the port labels. Nothing else is drawn.
"""

import os
import sys
import tempfile

import klayout.db as db
import klayout.lay as lay

# (layer, datatype, fill colour, frame colour, dither pattern index); drawn bottom to top
LAYERS = [
    (31, 0, 0x60c060, 0x308030, 12, "NWell"),
    (1, 0, 0x40a040, 0x206020, 5, "Activ"),
    (14, 0, 0xc0c040, 0x808020, 9, "pSD"),
    (5, 0, 0xd03030, 0x901010, 0, "GatPoly"),
    (8, 0, 0x3050d0, 0x1030a0, 5, "Metal1"),
    (10, 0, 0xc050c0, 0x902090, 6, "Metal2"),
    (30, 0, 0x30b0b0, 0x108080, 7, "Metal3"),
    (50, 0, 0xd09030, 0x906010, 8, "Metal4"),
    (67, 0, 0x909090, 0x505050, 10, "Metal5"),
    (36, 0, 0xe06060, 0xa02020, 11, "MIM"),
    (126, 0, 0xe0c060, 0xa08020, 4, "TopMetal1"),
]


def main(gds, top, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", "1.2")
    source = db.Layout()
    source.read(gds)
    if not source.has_cell(top):
        raise SystemExit(f"{gds} has no cell {top}")
    for cell in source.each_cell():  # only the top cell's labels (the ports) are drawn
        if cell.name != top:
            for layer in source.layer_indexes():
                for shape in list(cell.shapes(layer).each(db.Shapes.STexts)):
                    cell.shapes(layer).erase(shape)
    handle, plain = tempfile.mkstemp(suffix=".gds")
    os.close(handle)
    source.write(plain)
    index = view.load_layout(plain, True)
    os.remove(plain)
    layout = view.cellview(index).layout()
    view.select_cell(layout.cell(top).cell_index(), index)
    view.clear_layers()
    for number, datatype, fill, frame, dither, name in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{number}/{datatype}@{index + 1}"
        props.name = name
        props.fill_color = fill
        props.frame_color = frame
        props.dither_pattern = dither
        view.insert_layer(view.end_layers(), props)
    for number in (8, 10, 30, 126):  # port labels
        props = lay.LayerPropertiesNode()
        props.source = f"{number}/25@{index + 1}"
        props.frame_color = 0x000000
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    box = layout.cell(top).dbbox()
    view.zoom_box(box.enlarged(1.0, 1.0))
    width = min(1200, int(box.width() * 10))
    height = int(width * box.height() / box.width())
    view.save_image(png, width, height)
    print(f"wrote {png} ({width} x {height})")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit("usage: docs/plot_layout.py GDS TOPCELL PNG")
    main(*sys.argv[1:])
