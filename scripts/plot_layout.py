#!/usr/bin/env python3
"""Picture of a drawn cell's GDS, with its size in the title (run with $PYTHON_EXE, which has klayout)."""

import argparse
import sys
import tempfile
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

# layer, datatype, fill colour, dither pattern
LAYERS = [
    ("nwell", 64, 20, 0x9fc5e8, 1),
    ("diff", 65, 20, 0x00b050, 0),
    ("tap", 65, 44, 0x38761d, 0),
    ("poly", 66, 20, 0xe00000, 0),
    ("licon", 66, 44, 0x000000, 0),
    ("li1", 67, 20, 0xb45f06, 5),
    ("mcon", 67, 44, 0x404040, 0),
    ("met1", 68, 20, 0x1f4fff, 5),
    ("via", 68, 44, 0x202020, 0),
    ("met2", 69, 20, 0xa000c8, 5),
    ("via2", 69, 44, 0x202020, 0),
    ("met3", 70, 20, 0x00b0b0, 5),
    ("via3", 70, 44, 0x202020, 0),
    ("met4", 71, 20, 0xf0a000, 5),
    ("capm", 89, 44, 0xff6fb0, 9),
    ("via4", 71, 44, 0x202020, 0),
    ("met5", 72, 20, 0x8f8f00, 5),
]
TITLE_LAYER = (1000, 0)


def add_title(layout, cell, text):
    """Write text as polygons above the cell, about a twentieth of its width high."""
    box = cell.dbbox()
    height = max(box.width(), box.height()) / 20
    generator = db.TextGenerator.default_generator()
    region = generator.text(text, layout.dbu, height / generator.dheight())
    shift = db.DVector(box.left, box.top + height / 2)
    region.move(db.Vector(int(round(shift.x / layout.dbu)), int(round(shift.y / layout.dbu))))
    cell.shapes(layout.layer(*TITLE_LAYER)).insert(region)


def render(gds, png, width):
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    box = top.dbbox()
    add_title(layout, top, f"{top.name}, {box.width():.1f} x {box.height():.1f} um")

    with tempfile.TemporaryDirectory() as folder:
        titled = Path(folder) / "titled.gds"
        layout.write(str(titled))
        view = lay.LayoutView()
        view.set_config("background-color", "#ffffff")
        view.set_config("grid-visible", "false")
        view.set_config("text-visible", "false")
        view.load_layout(str(titled), False)
        view.clear_layers()
        for name, layer, datatype, colour, dither in LAYERS + [("title", *TITLE_LAYER, 0x000000, 0)]:
            node = lay.LayerPropertiesNode()
            node.name = name
            node.source = f"{layer}/{datatype}@1"
            node.fill_color = colour
            node.frame_color = colour
            node.dither_pattern = dither
            view.insert_layer(view.end_layers(), node)
        view.max_hier()
        framed = top.dbbox().enlarged(0.03 * top.dbbox().width())
        height = int(width * framed.height() / framed.width())
        view.save_image_with_options(str(png), width, height, 0, 0, 0, framed, False)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("--width", type=int, default=900)
    args = parser.parse_args()
    if not args.gds.is_file():
        sys.exit(f"no GDS at {args.gds}")
    args.png.parent.mkdir(parents=True, exist_ok=True)
    render(args.gds, args.png, args.width)
    print(f"wrote {args.png} ({args.png.stat().st_size // 1024} kB)")


if __name__ == "__main__":
    main()
