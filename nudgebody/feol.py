"""The kit's front-end rules poly.7 and npc.4 on drawn cells and the routed block, where signoff's deck
leaves them out.

Runs scripts/feol.drc in KLayout on each GDS file and reads its marker database. A file that is
missing or unreadable, a GDS with more than one top cell, a KLayout run that fails and a report
that is missing or cannot be parsed are errors, never a clean result. The deck runs hierarchically,
so a marker that lies within one cell is given once, in that cell's coordinates, however often the
cell is placed.
"""

import argparse
import subprocess
import sys
import xml.etree.ElementTree as ET
from dataclasses import dataclass
from pathlib import Path

DECK = Path(__file__).resolve().parent.parent / "scripts" / "feol.drc"
RULES = ("poly.7", "npc.4")


class FeolError(RuntimeError):
    pass


@dataclass
class Marker:
    rule: str
    cell: str
    box: tuple          # x0, y0, x1, y1 in um


def top_cell(gds):
    """The single top cell of a GDS file."""
    import klayout.db as db

    gds = Path(gds)
    if not gds.is_file():
        raise FeolError(f"{gds}: no such layout")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise FeolError(f"{gds}: not a readable layout: {error}") from None
    tops = [cell.name for cell in layout.top_cells()]
    if len(tops) != 1:
        raise FeolError(f"{gds}: {len(tops)} top cells ({', '.join(tops) or 'none'}), one expected")
    return tops[0]


def _points(text, report):
    if not text.startswith("(") or not text.endswith(")"):
        raise FeolError(f"{report}: marker not understood: {text!r}")
    try:
        return [tuple(float(v) for v in p.split(",")) for p in text[1:-1].split(";")]
    except ValueError:
        raise FeolError(f"{report}: marker not understood: {text!r}") from None


def _box(text, report):
    # KLayout writes a marker as 'polygon: (x,y;x,y;...)', 'box: (x0,y0;x1,y1)' or, for two facing
    # edges, 'edge-pair: (x,y;x,y)/(x,y;x,y)', with '|' in place of '/' where the pair is symmetric
    kind, _, body = text.partition(": ")
    if kind in ("polygon", "box"):
        pairs = _points(body, report)
    elif kind == "edge-pair":
        edges = body.replace("|", "/").split("/")
        if len(edges) != 2:
            raise FeolError(f"{report}: marker not understood: {text!r}")
        pairs = [p for edge in edges for p in _points(edge, report)]
        if len(pairs) != 4:
            raise FeolError(f"{report}: marker not understood: {text!r}")
    else:
        raise FeolError(f"{report}: marker not understood: {text!r}")
    if not pairs or any(len(p) != 2 for p in pairs):
        raise FeolError(f"{report}: marker not understood: {text!r}")
    xs, ys = [p[0] for p in pairs], [p[1] for p in pairs]
    return (min(xs), min(ys), max(xs), max(ys))


def read_report(report):
    """Markers of a KLayout report database that holds a category for each of RULES."""
    report = Path(report)
    if not report.is_file():
        raise FeolError(f"{report}: no report")
    try:
        root = ET.parse(report).getroot()
    except ET.ParseError as error:
        raise FeolError(f"{report}: not a report database: {error}") from None
    categories = [c.findtext("name", "").strip("'") for c in root.iter("category") if c.find("name") is not None]
    for rule in RULES:
        if rule not in categories:
            raise FeolError(f"{report}: holds no category {rule}")
    markers = []
    items = root.find("items")
    for item in items.iter("item") if items is not None else ():
        category = item.findtext("category", "").strip("'")
        if category not in RULES:
            raise FeolError(f"{report}: item of an unknown category {category!r}")
        values = [v.text or "" for v in item.iter("value")]
        if len(values) != 1:
            raise FeolError(f"{report}: item with {len(values)} values")
        markers.append(Marker(category, item.findtext("cell", ""), _box(values[0], report)))
    return markers


def check(gds, workdir):
    """Markers of RULES in one GDS file; workdir receives the report."""
    gds = Path(gds)
    cell = top_cell(gds)
    report = (Path(workdir) / f"{gds.stem}.feol.lyrdb").resolve()
    report.unlink(missing_ok=True)
    command = ["klayout", "-b", "-rd", f"input={gds.resolve()}", "-rd", f"top_cell={cell}", "-rd", f"report={report}",
               "-r", str(DECK)]
    try:
        run = subprocess.run(command, capture_output=True, text=True)
    except FileNotFoundError:
        raise FeolError("klayout: not found") from None
    if run.returncode:
        tail = (run.stderr or run.stdout).strip().splitlines()[-3:]
        raise FeolError(f"{gds}: KLayout failed ({run.returncode}): {' / '.join(tail)}")
    return read_report(report)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds", nargs="+", help="GDS files, each with one top cell")
    parser.add_argument("--out", default="build/feol", help="folder of the reports")
    args = parser.parse_args(argv)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    failed = 0
    for gds in args.gds:
        try:
            markers = check(gds, out)
        except FeolError as error:
            print(f"ERROR {error}")
            failed += 1
            continue
        if markers:
            failed += 1
            for rule in RULES:
                found = [m for m in markers if m.rule == rule]
                if found:
                    places = ", ".join(f"{m.cell} ({m.box[0]:.3f}, {m.box[1]:.3f})" for m in found[:3])
                    more = f" and {len(found) - 3} more" if len(found) > 3 else ""
                    print(f"FAIL  {gds}: {len(found)} of {rule} at {places}{more}")
        else:
            print(f"PASS  {gds}: no {' or '.join(RULES)} marker")
    print(f"{', '.join(RULES)}: {len(args.gds) - failed} of {len(args.gds)} layouts pass")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
