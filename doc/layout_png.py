# Generates doc/layout_<cell>.png from build/layout/<cell>.gds (run with $PYTHON_EXE, which has klayout)

import argparse
import sys
from pathlib import Path

# layer palette, drawn bottom to top
# Each entry is (name, GDS layer/datatype, fill colour, dither pattern index). Patterns are
# KLayout's built-in stipples: 0 solid, 1 hollow, 2 dotted, 5 and 9 hatches, 13 dense dots.
PALETTE = [
    ("nwell", "64/20", 0xd8d8d8, 1),
    ("diff", "65/20", 0x2ca02c, 0),
    ("tap", "65/44", 0x98df8a, 0),
    ("poly", "66/20", 0xd62728, 0),
    ("li1", "67/20", 0x9467bd, 5),
    ("met1", "68/20", 0x1f77b4, 9),
    ("met2", "69/20", 0xe377c2, 5),
    ("met3", "70/20", 0x17becf, 9),
    ("met4", "71/20", 0xff7f0e, 5),
    ("mim", "89/44", 0x8c564b, 13),
    ("met5", "72/20", 0xbcbd22, 1),
]

WIDTH = 800


def image_height(box, width):
    if box.width() <= 0 or box.height() <= 0:
        raise ValueError("cell is empty")
    return max(1, round(width * box.height() / box.width()))


def render(gds, cell_name, out, width=WIDTH):
    import klayout.db as db
    import klayout.lay as lay

    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.cell(cell_name)
    if cell is None:
        raise KeyError(f"no cell {cell_name} in {gds}")
    box = cell.dbbox()
    height = image_height(box, width)

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.set_config("cell-box-visible", "false")
    index = view.load_layout(str(gds), False)
    view.select_cell(cell.cell_index(), index)

    view.clear_layers()
    for name, source, colour, pattern in PALETTE:
        props = lay.LayerPropertiesNode()
        props.name = name
        props.source = f"{source}@{index + 1}"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = pattern
        props.width = 1
        view.insert_layer(view.end_layers(), props)

    view.max_hier()
    view.zoom_box(box.enlarged(box.width() * 0.01, box.height() * 0.01))
    view.save_image_with_options(str(out), width, height, 0, 0, 0, box, False)
    return width, height


def main(argv=None):
    parser = argparse.ArgumentParser(description="Render a cell's GDS as a PNG")
    parser.add_argument("gds", type=Path)
    parser.add_argument("cell")
    parser.add_argument("out", type=Path)
    parser.add_argument("--width", type=int, default=WIDTH)
    args = parser.parse_args(argv)

    if not args.gds.is_file():
        print(f"layout_png: no file {args.gds}", file=sys.stderr)
        return 1
    try:
        width, height = render(args.gds, args.cell, args.out, args.width)
    except (KeyError, ValueError, RuntimeError) as error:
        print(f"layout_png: {error}", file=sys.stderr)
        return 1
    if not args.out.is_file() or args.out.stat().st_size == 0:
        print(f"layout_png: {args.out} was not written", file=sys.stderr)
        return 1
    print(f"layout_png: {args.out} ({width} x {height} px)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
