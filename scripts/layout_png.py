"""Small picture of a built GDS for the documents, in the kit's layer colours"""
import os
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH = 900
HEIGHT = 480

# Wells, implants and markers hide the wiring at this size
HIDDEN = {"nwell", "pwell", "hvi", "nsdm", "psdm", "lvtn", "hvtp", "areaid", "capm_dummy", "boundary", "prbndry"}


def draw(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)

    # A cell much taller than wide is shown turned a quarter, so it fills the wide picture
    cellview = view.active_cellview()
    top = cellview.cell
    box = top.bbox()
    if box.height() > 3 * box.width():
        turned = cellview.layout().create_cell(top.name + "_turned")
        turned.insert(db.CellInstArray(top.cell_index(), db.Trans(db.Trans.R90)))
        cellview.cell = turned
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp"))

    # Layers that the GDS does not hold stay out of the picture, and so do the hidden ones
    layout = view.active_cellview().layout()
    present = {(info.layer, info.datatype) for info in layout.layer_infos()}
    for layer in view.each_layer():
        name = layer.source_name.lower() if layer.source_name else layer.name.lower()
        if (layer.source_layer, layer.source_datatype) not in present or any(word in name for word in HIDDEN):
            layer.visible = False

    view.max_hier()
    view.zoom_fit()
    view.save_image(png, WIDTH, HEIGHT)


if __name__ == "__main__":
    draw(sys.argv[1], sys.argv[2])
