#!/usr/bin/env python3
import argparse
import math
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay
from PIL import Image, ImageDraw, ImageFont

SHOWN = {(1, 0), (5, 0), (8, 0), (10, 0), (19, 0), (29, 0), (30, 0), (31, 0), (36, 0), (67, 0), (126, 0)}
NAMES = {(31, 0): "n-well", (1, 0): "active", (5, 0): "poly", (8, 0): "metal 1", (10, 0): "metal 2",
         (30, 0): "metal 3", (67, 0): "metal 5", (36, 0): "MIM", (126, 0): "top metal 1"}
TITLE_HEIGHT = 40
SCALE_STEPS_UM = (5, 10, 20, 50, 100)


def pin_labels(layout, cell):
    """(name, x, y) in um of the text shapes of the top cell, the ports that the Magic scripts label."""
    found = []
    for index in layout.layer_indexes():
        for shape in cell.shapes(index).each():
            if shape.is_text():
                found.append((shape.text.string, shape.text.x * layout.dbu, shape.text.y * layout.dbu))
    return found


def scale_length(width_um):
    """The longest round length within a fifth of the cell's width."""
    fitting = [step for step in SCALE_STEPS_UM if step <= width_um / 5]
    return fitting[-1] if fitting else SCALE_STEPS_UM[0]


def drawn_layers(layout, cell):
    """Names of the shown layers that hold shapes, vias left out."""
    present = set()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if not cell.begin_shapes_rec(index).at_end():
            present.add((info.layer, info.datatype))
    return [name for key, name in NAMES.items() if key in present]


def annotate(png, cell_name, box, labels, legend):
    image = Image.open(png).convert("RGB")
    width, height = image.size
    framed = Image.new("RGB", (width, height + TITLE_HEIGHT), "white")
    framed.paste(image, (0, TITLE_HEIGHT))
    draw = ImageDraw.Draw(framed)
    font = ImageFont.load_default(size=14)
    small = ImageFont.load_default(size=11)
    per_um = width / box.width()

    # TITLE
    draw.text((8, 4), f"{cell_name}, {box.width():.1f} x {box.height():.1f} um, drawn in Magic", fill="black", font=font)
    draw.text((8, 22), "shown: " + ", ".join(legend), fill="dimgray", font=small)

    # SCALE BAR
    length = scale_length(box.width())
    bar = length * per_um
    right = width - 12
    draw.rectangle((right - bar, 12, right, 17), fill="black")
    draw.text((right - bar, 20), f"{length} um", fill="black", font=small)

    # PINS
    for name, x, y in labels:
        column = (x - box.left) * per_um
        row = TITLE_HEIGHT + (box.top - y) * per_um
        draw.ellipse((column - 3, row - 3, column + 3, row + 3), outline="black", fill="yellow")
        draw.text((column + 5, row - 7), name, fill="black", font=small, stroke_width=2, stroke_fill="white")
    framed.save(png)


def main():
    parser = argparse.ArgumentParser(description="Write a PNG of a GDS layout with its title, scale and pins.")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=800)
    args = parser.parse_args()

    if not Path(args.gds).is_file():
        sys.exit(f"no layout at {args.gds}")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(args.gds)
    properties = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    if properties.is_file():
        view.load_layer_props(str(properties))

    # Implants and markers hide the devices, so only wells, diffusion, poly,
    # metals, vias and the MIM plates are drawn.
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
        layers.next()

    layout = view.active_cellview().layout()
    cell = layout.top_cell()
    box = cell.dbbox()
    if box.empty() or box.width() <= 0:
        sys.exit(f"{args.gds}: the top cell is empty")
    view.max_hier()
    height = math.ceil(args.width * box.height() / box.width())
    view.zoom_box(box)
    view.save_image(args.png, args.width, height)
    annotate(args.png, cell.name, box, pin_labels(layout, cell), drawn_layers(layout, cell))


if __name__ == "__main__":
    main()
