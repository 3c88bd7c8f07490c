"""Layout picture of a GDS cell."""
import sys

import klayout.db as db
import klayout.lay as lay

# layer colours, drawn in this order (IHP SG13G2 GDS numbers)
LAYERS = [
    ((31, 0), "#5ab05a", "NWell"),
    ((1, 0), "#2e8b57", "Activ"),
    ((5, 0), "#d03030", "GatPoly"),
    ((8, 0), "#3050d0", "Metal1"),
    ((10, 0), "#b040c0", "Metal2"),
    ((30, 0), "#e0a020", "Metal3"),
    ((50, 0), "#20a0a0", "Metal4"),
    ((67, 0), "#a06030", "Metal5"),
    ((36, 0), "#606060", "MIM"),
    ((126, 0), "#c0c0c0", "TopMetal1"),
]


def main(gds, cell, png, width):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, True)
    layout = view.cellview(index).layout()
    if not layout.has_cell(cell):
        sys.exit(f"layout_png: {gds} has no cell {cell}")
    view.select_cell(layout.cell(cell).cell_index(), index)
    view.clear_layers()
    for (number, datatype), colour, name in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{number}/{datatype}@{index + 1}"
        props.name = name
        props.fill_color = int(colour[1:], 16)
        props.frame_color = int(colour[1:], 16)
        props.dither_pattern = 1 if number in (126, 67, 36, 31) else 0
        props.transparent = True
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    box = layout.cell(cell).dbbox()
    height = int(width * box.height() / box.width())
    print(f"layout_png: {cell} {box.width():.1f} x {box.height():.1f} um to {png} ({width} x {height} px)")
    view.save_image(png, width, height)


if __name__ == "__main__":
    if len(sys.argv) != 5:
        sys.exit("usage: layout_png.py GDS CELL PNG WIDTH")
    main(sys.argv[1], sys.argv[2], sys.argv[3], int(sys.argv[4]))
