"""Draws doc/CELL_layout.png from build/gds/CELL.gds (make layout-png)."""
import sys

import klayout.db as db
import klayout.lay as lay

# layer, datatype, fill colour
LAYERS = [
    (64, 20, 0x8080ff),  # nwell
    (65, 20, 0x40c040),  # diffusion
    (66, 20, 0xd04040),  # poly
    (67, 20, 0x9b59b6),  # local interconnect
    (68, 20, 0x3070f0),  # metal1
    (69, 20, 0xe0a020),  # metal2
    (70, 20, 0x20b0b0),  # metal3
    (71, 20, 0xb04080),  # metal4
    (89, 44, 0x606060),  # MIM
]


def image_size(box, longest):
    """Pixels across and down, with the longer side of the cell at `longest`."""
    if box.width() <= 0 or box.height() <= 0:
        raise ValueError("the layout is empty")
    if box.width() >= box.height():
        return longest, max(1, round(longest * box.height() / box.width()))
    return max(1, round(longest * box.width() / box.height())), longest


def main(cell="lugmix_core", longest="1600"):
    gds = f"build/gds/{cell}.gds"
    png = f"doc/{cell}_layout.png"
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, True)
    view.clear_layers()
    for layer, datatype, colour in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 5
        view.insert_layer(view.end_layers(), props)
    view.max_hier()

    # the cell's own extent, not the window's, sets the picture's shape
    extent = view.cellview(0).cell.dbbox()
    extent = extent.enlarged(0.02 * max(extent.width(), extent.height()))
    width, height = image_size(extent, int(longest))
    view.save_image_with_options(png, width, height, 0, 0, 0, extent, False)


if __name__ == "__main__":
    main(*sys.argv[1:])
