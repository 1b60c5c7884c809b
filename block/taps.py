"""Largest distance from a device to the nearest tap of its own row, from a placed DEF.

    python -m block.taps DEF LEF...

A cell's devices are taken to fill its whole width and a tap's ties to sit at its centre, so a
cell is judged at its far edge from the nearest tap. A cell that spans the point midway between
two taps is judged at that point, where its devices are farthest from either tap.
"""

import argparse
import re
import sys
from dataclasses import dataclass
from fractions import Fraction
from pathlib import Path

from herecov.cells.template import RULES

TAP = "pfal_tap"
FILL = "pfal_fill"
LIMIT = Fraction(str(min(RULES["LU.a"], RULES["LU.b"])))

# orientations that keep a cell's width along the row
UPRIGHT = {"N", "S", "FN", "FS"}


@dataclass(frozen=True)
class Row:
    name: str
    left: Fraction
    right: Fraction
    y: Fraction


@dataclass(frozen=True)
class Cell:
    name: str
    master: str
    left: Fraction
    right: Fraction


@dataclass(frozen=True)
class Result:
    row: str
    distance: Fraction | None
    cell: Cell | None
    taps: int


def sizes(paths: list[Path]) -> tuple[dict, dict]:
    """Width of every macro and site in the LEF files, in micrometres."""
    macros, sites = {}, {}
    for path in paths:
        text = re.sub(r"#[^\n]*", "", path.read_text())
        blocks = re.findall(r"^\s*(MACRO|SITE)\s+(\S+)\s*$(.*?)^\s*END\s+\2\s*$", text, flags=re.S | re.M)
        opened = re.findall(r"^\s*(?:MACRO|SITE)\s+\S+\s*$", text, flags=re.M)
        if len(blocks) != len(opened):
            raise ValueError(f"{path}: a MACRO or SITE has no matching END")
        for kind, name, body in blocks:
            size = re.search(r"\bSIZE\s+(\d+(?:\.\d+)?)\s+BY\s+(\d+(?:\.\d+)?)\s*;", body)
            if not size:
                raise ValueError(f"{path}: {kind} {name} has no readable SIZE")
            (macros if kind == "MACRO" else sites)[name] = Fraction(size[1])
    return macros, sites


def statements(text: str) -> list[list[str]]:
    """The DEF as statements of tokens, with each section's END taken off the statement after it."""
    tokens = re.findall(r'"[^"]*"|[()]|;|[^\s();]+', re.sub(r"#[^\n]*", "", text))
    found, current = [], []
    for token in tokens:
        if token == ";":
            if current in ([], ["END"]):
                raise ValueError(f"a stray ; after {' '.join(found[-1][:8]) if found else 'nothing'}")
            found.append(current)
            current = []
        elif token == "END" and not current:
            current = ["END"]
        elif current == ["END"]:
            found.append(["END", token])
            current = []
        else:
            current.append(token)
    if current:
        raise ValueError(f"the DEF ends inside a statement: {' '.join(current[:8])}")
    return found


def number(token: str, what: str) -> Fraction:
    if not re.fullmatch(r"-?\d+", token):
        raise ValueError(f"{what}: {token!r} is not a whole number")
    return Fraction(token)


def placed(def_text: str, macros: dict, sites: dict) -> tuple[list[Row], dict]:
    """The rows of the DEF in micrometres, and the cells that stand in each, by row name."""
    units, rows, components, declared, ended = None, [], [], None, False
    section = None
    every = statements(def_text)
    for statement in every:
        if statement[0] == "END":
            if statement[1] == "COMPONENTS":
                ended = True
            section = None if statement[1] == section else section
            continue
        if section == "COMPONENTS":
            if statement[0] != "-" or len(statement) < 3:
                raise ValueError(f"unreadable component: {' '.join(statement[:8])}")
            components.append(statement)
        elif section is None and statement[0] == "UNITS":
            if statement[:3] != ["UNITS", "DISTANCE", "MICRONS"] or len(statement) != 4 or units:
                raise ValueError(f"unreadable units: {' '.join(statement)}")
            units = number(statement[3], "UNITS")
        elif section is None and statement[0] == "ROW":
            rows.append(statement)
        elif section is None and statement[0] == "COMPONENTS":
            if declared is not None or len(statement) != 2:
                raise ValueError(f"unreadable or second COMPONENTS section: {' '.join(statement)}")
            declared = int(number(statement[1], "COMPONENTS"))
            section = "COMPONENTS"
        elif section is None and len(statement) == 2 and statement[0].isupper() and statement[1].isdigit():
            section = statement[0]
    if not units:
        raise ValueError("no UNITS DISTANCE MICRONS")
    if not rows:
        raise ValueError("no ROW")
    if declared is None:
        raise ValueError("no COMPONENTS section")
    if not ended:
        raise ValueError("the COMPONENTS section has no END")
    if declared != len(components):
        raise ValueError(f"COMPONENTS says {declared} and lists {len(components)}")
    if every[-1:] != [["END", "DESIGN"]]:
        raise ValueError("no END DESIGN; the DEF is cut short")

    # rows
    read_rows = []
    for row in rows:
        match = re.fullmatch(r"ROW (\S+) (\S+) (\S+) (\S+) (\S+)(?: DO (\S+) BY (\S+)(?: STEP (\S+) (\S+))?)?",
                             " ".join(row))
        if not match:
            raise ValueError(f"unreadable row: {' '.join(row)}")
        name, site, x, y, _, across, up, step, _ = match.groups()
        if site not in sites:
            raise ValueError(f"row {name}: site {site} has no LEF")
        across = int(number(across or "1", name))
        if number(up or "1", name) != 1:
            raise ValueError(f"row {name} is more than one site high")
        step = number(step, name) / units if step else sites[site]
        left = number(x, name) / units
        read_rows.append(Row(name, left, left + across * step, number(y, name) / units))

    # cells
    cells = {row.name: [] for row in read_rows}
    seen = set()
    for component in components:
        name, master = component[1], component[2]
        if name in seen:
            raise ValueError(f"component {name} appears twice")
        seen.add(name)
        if master not in macros:
            raise ValueError(f"component {name}: cell {master} has no LEF")
        text = " ".join(component)
        if re.search(r"\+ UNPLACED\b", text):
            raise ValueError(f"component {name} ({master}) is not placed")
        place = re.search(r"\+ (?:PLACED|FIXED|COVER) \( (\S+) (\S+) \) (\S+)", text)
        if not place:
            raise ValueError(f"component {name} ({master}) has no readable placement")
        if place[3] not in UPRIGHT:
            raise ValueError(f"component {name} ({master}) is turned ({place[3]}) across its row")
        left, y = number(place[1], name) / units, number(place[2], name) / units
        cell = Cell(name, master, left, left + macros[master])
        row = next((row for row in read_rows if row.y == y and row.left <= cell.left and cell.right <= row.right), None)
        if row is None:
            raise ValueError(f"component {name} ({master}) at ({float(left):.3f}, {float(y):.3f}) is in no row")
        cells[row.name].append(cell)
    return read_rows, cells


def farthest(cell: Cell, centres: list[Fraction]) -> Fraction:
    """Largest distance from any point of the cell to its nearest tap centre."""
    points = [cell.left, cell.right]
    points += [(a + b) / 2 for a, b in zip(centres, centres[1:]) if cell.left < (a + b) / 2 < cell.right]
    return max(min(abs(point - centre) for centre in centres) for point in points)


def judge(rows: list[Row], cells: dict) -> list[Result]:
    results = []
    for row in rows:
        centres = sorted((cell.left + cell.right) / 2 for cell in cells[row.name] if cell.master == TAP)
        devices = [cell for cell in cells[row.name] if cell.master not in (TAP, FILL)]
        if not devices:
            results.append(Result(row.name, None, None, len(centres)))
        elif not centres:
            results.append(Result(row.name, None, devices[0], 0))
        else:
            worst = max(devices, key=lambda cell: farthest(cell, centres))
            results.append(Result(row.name, farthest(worst, centres), worst, len(centres)))
    return results


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m block.taps")
    parser.add_argument("def_file", type=Path, metavar="DEF", help="the placed block")
    parser.add_argument("lefs", type=Path, nargs="+", metavar="LEF", help="the site and cell LEF files")
    args = parser.parse_args(argv)

    try:
        macros, sites = sizes(args.lefs)
        rows, cells = placed(args.def_file.read_text(), macros, sites)
    except (OSError, UnicodeDecodeError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    failed = False
    for result in judge(rows, cells):
        if result.cell is None:
            print(f"{result.row}: no devices, {result.taps} taps")
        elif result.distance is None:
            print(f"error: {result.row} has cells ({result.cell.name}, {result.cell.master}) and no {TAP}",
                  file=sys.stderr)
            failed = True
        elif result.distance > LIMIT:
            print(f"error: {result.row}: {result.cell.name} ({result.cell.master}) is {float(result.distance):.3f} um "
                  f"from the nearest {TAP}, past the {float(LIMIT):g} um of LU.a and LU.b", file=sys.stderr)
            failed = True
        else:
            print(f"{result.row}: {float(result.distance):.3f} um at {result.cell.name} ({result.cell.master}), "
                  f"{result.taps} taps")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
