# ------------------------------------------------------------------------------
# plot_layout.py   Picture of the drawn oscillator core
# ------------------------------------------------------------------------------

import os
import sys

import klayout.db as db
import klayout.lay as lay

CELL = "vco_core"
WIDTH_PX = 1000
TITLE_LAYER = (1000, 0)

# Drawn layers shown, bottom to top. Implants and markers are left out to keep
# the picture readable.
SHOWN = [(64, 20), (65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20),
         (71, 20), (72, 20), (89, 44), (66, 44), (67, 44), (68, 44), (69, 44),
         (70, 44), (71, 44)]


def main(gds, png):
    if not os.path.isfile(gds):
        raise SystemExit(f"{gds}: no such GDS; run make layout first")
    layout = db.Layout()
    layout.read(gds)
    top = layout.cell(CELL)
    if top is None:
        raise SystemExit(f"{gds}: holds no cell {CELL}")

    # title above the cell
    box = top.dbbox()
    title = (f"{CELL}: {box.width():.1f} x {box.height():.1f} um, "
             f"drawn layout from make layout")
    height_um = box.width() / 45.0
    glyphs = db.TextGenerator.default_generator().text(title, layout.dbu, height_um / 0.7)
    glyphs.move(int(box.left / layout.dbu), int((box.top + height_um) / layout.dbu))
    title_index = layout.layer(*TITLE_LAYER)
    top.shapes(title_index).insert(glyphs)

    # view with the kit's layer colours
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    handle = view.load_layout(gds, True)
    view.active_cellview().layout().assign(layout)
    view.active_cellview().cell_name = CELL
    lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if os.path.isfile(lyp):
        view.load_layer_props(lyp)
    shown = set(SHOWN) | {TITLE_LAYER}
    found = set()
    iterator = view.begin_layers()
    while not iterator.at_end():
        node = iterator.current()
        key = (node.source_layer, node.source_datatype)
        node.visible = key in shown
        found.add(key)
        if key == TITLE_LAYER:
            node.fill_color = node.frame_color = 0x000000
            node.dither_pattern = 0
        iterator.next()
    if TITLE_LAYER not in found:
        node = lay.LayerPropertiesNode()
        node.source = f"{TITLE_LAYER[0]}/{TITLE_LAYER[1]}@{handle + 1}"
        node.fill_color = node.frame_color = 0x000000
        node.dither_pattern = 0
        view.insert_layer(view.end_layers(), node)
    view.max_hier()
    view.zoom_fit()

    aspect = (box.height() + 3 * height_um) / box.width()
    view.save_image(png, WIDTH_PX, int(WIDTH_PX * aspect) + 40)
    if not os.path.isfile(png) or os.path.getsize(png) == 0:
        raise SystemExit(f"{png}: KLayout wrote no picture")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot_layout.py LAYOUT.gds PICTURE.png")
    main(sys.argv[1], sys.argv[2])
