"""Stream the routed block to GDS with KLayout, taking every cell from its own GDS.

    python -m block.stream DEF GDS --lef LEF... --cells GDS...
"""

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db


def layer_map():
    """The kit's stream map of the OpenROAD platform, which names the pin and text datatypes."""
    flow = os.environ.get("FLOW_HOME")
    if not flow:
        raise RuntimeError("FLOW_HOME is not set")
    path = Path(flow) / "platforms" / "ihp-sg13g2" / "sg13g2.map"
    if not path.is_file():
        raise RuntimeError(f"no layer map {path}")
    return path


def stream(def_path, gds_path, lefs, cells):
    missing = [str(path) for path in [def_path, *lefs, *cells] if not Path(path).is_file()]
    if missing:
        raise RuntimeError(f"missing input: {', '.join(missing)}")

    options = db.LoadLayoutOptions()
    config = options.lefdef_config
    config.map_file = str(layer_map())
    config.read_lef_with_def = False
    # KLayout takes relative LEF and layout paths from the DEF's folder, so give them whole.
    config.lef_files = [str(Path(path).resolve()) for path in lefs]
    config.macro_layout_files = [str(Path(path).resolve()) for path in cells]

    # Take every macro from its GDS, never from its LEF abstract.
    config.macro_resolution_mode = 2

    layout = db.Layout()
    layout.read(str(def_path), options)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuntimeError(f"{def_path} gives {len(tops)} top cells, expected one")

    # A macro with no GDS would come out as an empty cell.
    for cell in layout.each_cell():
        if cell.cell_index() != tops[0].cell_index() and cell.is_empty():
            raise RuntimeError(f"cell {cell.name} has no layout; is its GDS among --cells?")
    layout.write(str(gds_path))
    return tops[0].name


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m block.stream")
    parser.add_argument("def_path", metavar="DEF")
    parser.add_argument("gds_path", metavar="GDS")
    parser.add_argument("--lef", nargs="+", required=True)
    parser.add_argument("--cells", nargs="+", required=True)
    args = parser.parse_args(argv)
    try:
        top = stream(args.def_path, args.gds_path, args.lef, args.cells)
    except RuntimeError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"wrote {args.gds_path} ({top})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
