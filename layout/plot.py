#-------------------------------------------------------------------------------
# plot.py   layout picture of the drawn divider for the datasheet
#-------------------------------------------------------------------------------
import subprocess
import sys

import klayout.db as db
import klayout.lay as lay

# shown, bottom up: active, poly, rppd body, Metal1-5, MIM, TopMetal1
SHOWN = {
    (1, 0):   0x3cb371,
    (5, 0):   0xd62728,
    (128, 0): 0x8c564b,
    (8, 0):   0x1f77b4,
    (10, 0):  0x9467bd,
    (30, 0):  0x17becf,
    (50, 0):  0xff7f0e,
    (67, 0):  0xbcbd22,
    (36, 0):  0x7f7f7f,
    (126, 0): 0xe377c2,
}
CAPTION_LAYER = (63, 0)


def render(gds, png, width=900, height=620):
    """Write png from gds, with a caption that names this generator and the commit."""
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True,
                            text=True).stdout.strip() or "unknown"
    layout = db.Layout()
    layout.read(gds)
    top = layout.top_cell()
    box = top.dbbox()
    caption = f"quad_div as drawn by layout/quad_div.tcl, commit {commit}; picture: layout/plot.py"
    text = db.DText(caption, db.DTrans(box.left, box.bottom - 2.5))
    text.size = 1.4
    top.shapes(layout.layer(*CAPTION_LAYER)).insert(text)
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("apply-text-trans", "true")
    view.set_config("default-text-size", "1.4")
    view.set_config("text-color", "#000000")
    cell_view = view.create_layout(True)
    view.cellview(cell_view).layout().assign(layout)
    view.cellview(cell_view).cell = view.cellview(cell_view).layout().top_cell()
    for (layer, datatype), colour in list(SHOWN.items()) + [(CAPTION_LAYER, 0x000000)]:
        node = lay.LayerPropertiesNode()
        node.source = f"{layer}/{datatype}@1"
        node.frame_color = node.fill_color = colour
        node.dither_pattern = 1 if (layer, datatype) == CAPTION_LAYER else 5
        view.insert_layer(view.end_layers(), node)
    view.max_hier()
    view.zoom_box(box.enlarged(2.0, 4.0).moved(0, -1.5))
    view.save_image(png, width, height)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot.py LAYOUT.gds OUT.png")
    render(sys.argv[1], sys.argv[2])
