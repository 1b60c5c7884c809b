"""Build the GDS and LEF views of the named cells.

    python -m herecov.cells.build --gds DIR --lef DIR CELL[:NAME=VALUE,...] ...
"""

import argparse
import inspect
import pathlib
import sys

from herecov.cells import dcdb, fill, lef, pfal, stack, tap

GENERATORS = {**pfal.GENERATORS, **dcdb.GENERATORS, **tap.GENERATORS, **fill.GENERATORS, **stack.GENERATORS}


def request(text: str):
    """A generator call from CELL or CELL:NAME=VALUE,..."""
    name, _, rest = text.partition(":")
    if name not in GENERATORS:
        raise ValueError(f"unknown cell {name} (known: {', '.join(sorted(GENERATORS))})")
    generator = GENERATORS[name]
    accepted = inspect.signature(generator).parameters
    parameters = {}
    for item in filter(None, rest.split(",")):
        key, equals, value = item.partition("=")
        if not equals or key not in accepted:
            raise ValueError(f"{name}: unknown parameter {item!r} (known: {', '.join(accepted) or 'none'})")
        try:
            parameters[key] = float(value)
        except ValueError:
            raise ValueError(f"{name}: {key} = {value!r} is not a number") from None
    return generator, parameters


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m herecov.cells.build")
    parser.add_argument("--gds", required=True, help="folder for CELL.gds")
    parser.add_argument("--lef", required=True, help="folder for CELL.lef and the site LEF")
    parser.add_argument("cells", nargs="+", metavar="CELL[:NAME=VALUE,...]")
    args = parser.parse_args(argv)

    # Draw every cell before writing any file, so that a bad request leaves nothing behind.
    try:
        drawn = [generator(**parameters) for generator, parameters in map(request, args.cells)]
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    gds_dir, lef_dir = pathlib.Path(args.gds), pathlib.Path(args.lef)
    gds_dir.mkdir(parents=True, exist_ok=True)
    lef_dir.mkdir(parents=True, exist_ok=True)
    (lef_dir / "herecov_site.lef").write_text(lef.site())
    for cell in drawn:
        cell.write_gds(str(gds_dir / f"{cell.name}.gds"))
        (lef_dir / f"{cell.name}.lef").write_text(lef.macro(cell))
    return 0


if __name__ == "__main__":
    sys.exit(main())
