# ------------------------------------------------------------------------------
# picture.py   floorplan picture of a tile's GDS
# ------------------------------------------------------------------------------
# Usage: $PYTHON_EXE tool/layout/picture.py GDS PNG ?WIDTH?
#    or: klayout -b -r tool/layout/picture.py -rd gds=GDS -rd png=PNG ?-rd width=WIDTH?

import os
import sys

try:
    import klayout.db as db
    import klayout.lay as lay
except ImportError:
    sys.exit("picture.py: this Python has no klayout module; run it with $PYTHON_EXE or klayout -b -r")

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import gds_input

# ------------------------------------------------------------------------------
# Palette
# ------------------------------------------------------------------------------
# Listed from the bottom up, as KLayout paints a later layer over an earlier
# one. The fills are hatched, so that the layers below stay visible, and the
# wells are drawn hollow. Patterns are indices into KLayout's standard dither
# patterns.

SOLID, HOLLOW, DOTTED, LEFT_HATCH, RIGHT_HATCH, CROSS_HATCH = 0, 1, 3, 5, 9, 13

PALETTE = [
    # name        layer      fill      frame     pattern      width
    ("NWell",     (31, 0),   0xa0a0a0, 0x606060, HOLLOW,      1),
    ("PWell",     (46, 0),   0xe0d060, 0xa09020, HOLLOW,      1),
    ("Activ",     (1, 0),    0x30c030, 0x108010, DOTTED,      1),
    ("GatPoly",   (5, 0),    0xd04020, 0xa02000, SOLID,       1),
    ("Metal1",    (8, 0),    0x40b0f0, 0x2080c0, CROSS_HATCH, 1),
    ("Metal2",    (10, 0),   0x2050e0, 0x102080, LEFT_HATCH,  1),
    ("Metal3",    (30, 0),   0xe02020, 0xa00000, RIGHT_HATCH, 2),
    ("MIM",       (36, 0),   0x8000c0, 0x500080, RIGHT_HATCH, 2),
    ("TopMetal1", (126, 0),  0xc08000, 0x805000, CROSS_HATCH, 2),
]

# Port labels lie on the text purpose of each metal.
LABEL_LAYERS = [(8, 25), (10, 25), (30, 25), (126, 25)]
LABEL_COLOR  = 0x000000


def fail(message):
    gds_input.stop("picture.py", message)


# ------------------------------------------------------------------------------
# Arguments
# ------------------------------------------------------------------------------

def arguments():
    names = globals()
    if "gds" in names and "png" in names:
        given = [names["gds"], names["png"], str(names.get("width", "900"))]
    elif len(sys.argv) in (3, 4):
        given = sys.argv[1:] + ["900"] * (len(sys.argv) == 3)
    else:
        fail("usage: picture.py GDS PNG ?WIDTH?")
    gds, png, width = given
    if not width.isdigit() or not 200 <= int(width) <= 4000:
        fail(f"width {width} is not a whole number of pixels from 200 to 4000")
    return gds, png, int(width)


# ------------------------------------------------------------------------------
# Tile
# ------------------------------------------------------------------------------

def read_tile(path):
    layout = gds_input.read_layout("picture.py", path)
    cell = gds_input.top_cell("picture.py", layout, path)
    if cell.bbox().empty():
        fail(f"{path}: cell {cell.name} is empty")
    return layout, cell


# ------------------------------------------------------------------------------
# Legend
# ------------------------------------------------------------------------------
# The legend row goes below the tile, one swatch and name for each layer of
# the palette that the tile uses. Its sizes are in pixels of the picture,
# because the label font does not scale with the zoom.

SWATCH_PX   = 14
GAP_PX      = 8
CHAR_PX     = 7
LEGEND_TEXT = (1000, 25)    # a layer that the kit does not use


def used_layers(layout, cell):
    used = []
    for entry in PALETTE:
        index = layout.find_layer(*entry[1])
        if index is not None and not cell.begin_shapes_rec(index).at_end():
            used.append(entry)
    return used


def add_legend(layout, cell, box, um_per_px):
    swatch = SWATCH_PX * um_per_px
    gap = GAP_PX * um_per_px
    row = swatch + gap
    text_layer = layout.layer(*LEGEND_TEXT)
    left = box.left + gap
    x, y = left, box.bottom - gap
    for name, (layer, datatype), *_ in used_layers(layout, cell):
        step = swatch + gap / 2 + (len(name) * CHAR_PX + 2 * GAP_PX) * um_per_px
        if x > left and x + step > box.right:
            x, y = left, y - row
        cell.shapes(layout.layer(layer, datatype)).insert(db.DBox(x, y - swatch, x + swatch, y))
        text = db.DText(name, db.DTrans(db.DVector(x + swatch + gap / 2, y - swatch / 2)))
        text.valign = db.VAlign.VAlignCenter
        cell.shapes(text_layer).insert(text)
        x += step
    return db.DBox(box.left, y - row, box.right, box.top)


# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------

def layer_node(source, fill, frame, pattern, width):
    node = lay.LayerPropertiesNode()
    node.source = source
    node.fill_color = fill
    node.frame_color = frame
    node.dither_pattern = pattern
    node.width = width
    node.transparent = False
    return node


def draw(layout, cell, png, width):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("text-color", f"#{LABEL_COLOR:06x}")
    view.set_config("text-font", "0")
    view.set_config("apply-text-trans", "false")
    view.set_config("bitmap-oversampling", "1")

    index = view.create_layout(True)
    drawn = view.cellview(index).layout()
    drawn.assign(layout)
    top = drawn.cell(cell.name)
    view.cellview(index).cell_name = cell.name

    tile = top.dbbox()
    margin = 0.04 * max(tile.width(), tile.height())
    tile = tile.enlarged(margin, margin)
    box = add_legend(drawn, top, tile, tile.width() / width)
    height = round(width * box.height() / box.width())

    view.clear_layers()
    for name, (layer, datatype), fill, frame, pattern, line in PALETTE:
        node = layer_node(f"{layer}/{datatype}@1", fill, frame, pattern, line)
        node.name = name
        view.insert_layer(view.end_layers(), node)
    for layer, datatype in LABEL_LAYERS + [LEGEND_TEXT]:
        view.insert_layer(view.end_layers(),
                          layer_node(f"{layer}/{datatype}@1", LABEL_COLOR, LABEL_COLOR, SOLID, 1))

    view.max_hier()
    view.zoom_box(box)
    view.save_image_with_options(png, width, height, 0, 1, 0, box, False)
    return height


def main():
    gds, png, width = arguments()
    layout, cell = read_tile(gds)
    folder = os.path.dirname(png)
    if folder:
        os.makedirs(folder, exist_ok=True)
    height = draw(layout, cell, png, width)
    box = cell.dbbox()
    print(f"picture.py: {cell.name} {box.width():.2f} um x {box.height():.2f} um, "
          f"wrote {png} ({width} x {height} px, {os.path.getsize(png)} bytes)")


main()
