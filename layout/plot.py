# Layout picture of the drawn blocks, placed side by side at one scale
#
# usage: plot.py [--scale PX_PER_UM] OUT.png BLOCK.gds ...
# The blocks stand left to right in the order given, bottoms aligned, each
# with its name and size written below it. The picture is not a floorplan.

import os
import sys

import klayout.db as db
import klayout.lay as lay

GAP_UM = 16.0
SCALE_PX_PER_UM = 8.0
MARGIN_PX = 24
TEXT_LAYER = (83, 44)  # the kit's text layer, drawn by its layer properties
TEXT_SIZE_UM = 2.5


def gather(files):
    """Copy each block's top cell into one layout, left to right."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("drawn_blocks")
    text_layer = layout.layer(*TEXT_LAYER)
    x = 0.0
    for path in files:
        source = db.Layout()
        source.read(path)
        cell = source.top_cell()
        box = cell.dbbox()
        target = layout.create_cell(cell.name)
        target.copy_tree(cell)
        shift = db.DTrans(x - box.left, -box.bottom)
        top.insert(db.DCellInstArray(target.cell_index(), shift))
        for line, words in enumerate((cell.name, f"{box.width():.2f} x {box.height():.2f} um")):
            text = db.DText(words, db.DTrans(x, -(3.0 + 2.0 * line) * TEXT_SIZE_UM))
            text.size = TEXT_SIZE_UM
            top.shapes(text_layer).insert(text)
        print(f"plot: {cell.name} {box.width():.2f} x {box.height():.2f} um")
        x += box.width() + GAP_UM
    return layout, top


def show_text(view):
    """Draw the labels below the blocks in black; the kit hides its text layer."""
    it = view.begin_layers()
    while not it.at_end():
        node = it.current()
        if node.source_layer == TEXT_LAYER[0] and node.source_datatype == TEXT_LAYER[1]:
            node.visible = True
            node.frame_color = 0x000000
            node.fill_color = 0x000000
        it.next()


def main():
    args = sys.argv[1:]
    scale = SCALE_PX_PER_UM
    if args[0] == "--scale":
        scale, args = float(args[1]), args[2:]
    png, files = args[0], args[1:]
    layout, top = gather(files)
    box = top.dbbox()
    pixels = (int(box.width() * scale) + 2 * MARGIN_PX,
              int(box.height() * scale) + 2 * MARGIN_PX)

    # load with the kit's layer colours
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", str(TEXT_SIZE_UM))
    view.set_config("apply-text-trans", "true")
    view.set_config("text-lazy-rendering", "false")
    index = view.create_layout(True)
    view.cellview(index).layout().assign(layout)
    view.cellview(index).set_cell_name(top.name)
    properties = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if os.path.exists(properties):
        view.load_layer_props(properties)
    view.add_missing_layers()
    show_text(view)
    view.max_hier()
    view.zoom_fit()

    # render
    print(f"plot: writing {png}, {pixels[0]} x {pixels[1]} px")
    view.save_image(png, *pixels)


if __name__ == "__main__":
    main()
