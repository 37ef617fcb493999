"""The kit's rule poly.7 on drawn cells and the routed block, where signoff's deck leaves it out.

Runs scripts/poly7.drc in KLayout on each GDS file and reads its marker database. A file that is
missing or unreadable, a GDS with more than one top cell, a KLayout run that fails and a report
that is missing or cannot be parsed are errors, never a clean result.
"""

import argparse
import subprocess
import sys
import xml.etree.ElementTree as ET
from dataclasses import dataclass
from pathlib import Path

DECK = Path(__file__).resolve().parent.parent / "scripts" / "poly7.drc"
RULE = "poly.7"


class Poly7Error(RuntimeError):
    pass


@dataclass
class Marker:
    cell: str
    box: tuple          # x0, y0, x1, y1 in um


def top_cell(gds):
    """The single top cell of a GDS file."""
    import klayout.db as db

    gds = Path(gds)
    if not gds.is_file():
        raise Poly7Error(f"{gds}: no such layout")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise Poly7Error(f"{gds}: not a readable layout: {error}") from None
    tops = [cell.name for cell in layout.top_cells()]
    if len(tops) != 1:
        raise Poly7Error(f"{gds}: {len(tops)} top cells ({', '.join(tops) or 'none'}), one expected")
    return tops[0]


def _box(text, report):
    # KLayout writes a marker as 'polygon: (x,y;x,y;...)' or 'box: (x0,y0;x1,y1)'
    kind, _, points = text.partition(": ")
    if kind not in ("polygon", "box") or not points.startswith("(") or not points.endswith(")"):
        raise Poly7Error(f"{report}: marker not understood: {text!r}")
    try:
        pairs = [tuple(float(v) for v in p.split(",")) for p in points[1:-1].split(";")]
    except ValueError:
        raise Poly7Error(f"{report}: marker not understood: {text!r}") from None
    if not pairs or any(len(p) != 2 for p in pairs):
        raise Poly7Error(f"{report}: marker not understood: {text!r}")
    xs, ys = [p[0] for p in pairs], [p[1] for p in pairs]
    return (min(xs), min(ys), max(xs), max(ys))


def read_report(report):
    """Markers of a KLayout report database that holds the category poly.7."""
    report = Path(report)
    if not report.is_file():
        raise Poly7Error(f"{report}: no report")
    try:
        root = ET.parse(report).getroot()
    except ET.ParseError as error:
        raise Poly7Error(f"{report}: not a report database: {error}") from None
    categories = [c.findtext("name", "").strip("'") for c in root.iter("category") if c.find("name") is not None]
    if RULE not in categories:
        raise Poly7Error(f"{report}: holds no category {RULE}")
    markers = []
    items = root.find("items")
    for item in items.iter("item") if items is not None else ():
        category = item.findtext("category", "").strip("'")
        if category != RULE:
            raise Poly7Error(f"{report}: item of an unknown category {category!r}")
        values = [v.text or "" for v in item.iter("value")]
        if len(values) != 1:
            raise Poly7Error(f"{report}: item with {len(values)} values")
        markers.append(Marker(item.findtext("cell", ""), _box(values[0], report)))
    return markers


def check(gds, workdir):
    """Markers of poly.7 in one GDS file; workdir receives the report."""
    gds = Path(gds)
    cell = top_cell(gds)
    report = (Path(workdir) / f"{gds.stem}.poly7.lyrdb").resolve()
    report.unlink(missing_ok=True)
    command = ["klayout", "-b", "-rd", f"input={gds.resolve()}", "-rd", f"top_cell={cell}", "-rd", f"report={report}",
               "-r", str(DECK)]
    try:
        run = subprocess.run(command, capture_output=True, text=True)
    except FileNotFoundError:
        raise Poly7Error("klayout: not found") from None
    if run.returncode:
        tail = (run.stderr or run.stdout).strip().splitlines()[-3:]
        raise Poly7Error(f"{gds}: KLayout failed ({run.returncode}): {' / '.join(tail)}")
    return read_report(report)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds", nargs="+", help="GDS files, each with one top cell")
    parser.add_argument("--out", default="build/poly7", help="folder of the reports")
    args = parser.parse_args(argv)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    failed = 0
    for gds in args.gds:
        try:
            markers = check(gds, out)
        except Poly7Error as error:
            print(f"ERROR {error}")
            failed += 1
            continue
        if markers:
            failed += 1
            places = ", ".join(f"({m.box[0]:.3f}, {m.box[1]:.3f})" for m in markers[:3])
            more = f" and {len(markers) - 3} more" if len(markers) > 3 else ""
            print(f"FAIL  {gds}: {len(markers)} of {RULE} at {places}{more}")
        else:
            print(f"PASS  {gds}: no {RULE} marker")
    print(f"{RULE}: {len(args.gds) - failed} of {len(args.gds)} layouts pass")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
