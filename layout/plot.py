# ============================================================================
# plot.py   Plot of a drawn cell for the documents
# ============================================================================
"""Render one cell of a GDS file to a PNG. The picture is generated, never
edited by hand: `make layout` writes doc/plots/lna_rf.png with this script."""

import argparse
import os

import klayout.db as db
import klayout.lay as lay

# Layers shown, as GDS layer/datatype, back to front
LAYERS = [
    ("64/20", "#c8b88a"),  # nwell
    ("64/18", "#e0d0ff"),  # deep n-well
    ("65/20", "#3cb44b"),  # diffusion
    ("65/44", "#3cb44b"),  # tap
    ("66/20", "#e6194b"),  # poly
    ("67/20", "#911eb4"),  # li
    ("68/20", "#4363d8"),  # metal 1
    ("69/20", "#f58231"),  # metal 2
    ("70/20", "#42d4f4"),  # metal 3
    ("89/44", "#808000"),  # MIM
    ("71/20", "#f032e6"),  # metal 4
    ("72/20", "#a9a9a9"),  # metal 5
]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=900)
    args = parser.parse_args()

    layout = db.Layout()
    layout.read(args.gds)
    top = layout.cell(args.cell)
    box = top.dbbox()
    height = int(args.width * box.height() / box.width())

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(args.gds, False)
    view.active_cellview().cell = view.cellview(index).layout().cell(args.cell)
    view.clear_layers()
    for spec, colour in LAYERS:
        number, datatype = (int(part) for part in spec.split("/"))
        props = lay.LayerPropertiesNode()
        props.source = f"{number}/{datatype}@{index + 1}"
        props.fill_color = 0xFF000000 | int(colour[1:], 16)
        props.frame_color = 0xFF000000 | int(colour[1:], 16)
        props.dither_pattern = 0
        props.transparent = False
        props.width = 0
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_box(box.enlarged(box.width() * 0.01, box.height() * 0.01))

    os.makedirs(os.path.dirname(os.path.abspath(args.png)), exist_ok=True)
    view.save_image_with_options(args.png, args.width, height, 0, 0, 0, box, False)


if __name__ == "__main__":
    main()
