"""VGA core layout picture."""

import os
import sys

import klayout.db as db
import klayout.lay as lay

# drawn layers shown, bottom to top (GDS layer, datatype)
LAYERS = [(64, 18), (64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44)]


def main(gds, png, width=900):
    if not os.path.isfile(gds):
        sys.exit(f"plot: {gds} is missing: run 'make layout' first")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"), True)
    shown = set(LAYERS)
    it = view.begin_layers()
    while not it.at_end():
        node = it.current()
        node.visible = (node.source_layer, node.source_datatype) in shown
        it.next()
    view.max_hier()
    view.zoom_fit()
    cell = view.cellview(0).layout().top_cell()
    box = cell.dbbox()
    height = int(width * box.height() / box.width())
    view.save_image(png, width, height)
    print(f"plot: {png}, {box.width():.2f} x {box.height():.2f} um")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot.py LAYOUT.gds OUT.png")
    main(sys.argv[1], sys.argv[2])
