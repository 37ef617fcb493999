"""Well junctions on the body nets of nb_fa_glbb_1: what the extracted netlist carries, what the
kit's diode models give for the drawn wells, and the delay they add to one arc."""

from pathlib import Path

import gdstk

from ..characterise import cells as cell_info
from ..characterise import setup
from ..characterise.fixture import Edge, netlist, transition_job
from ..spice.session import Session

CELL = "nb_fa_glbb_1"
# islands left to right, body n-wells bottom to top, as the cell's floorplan places them
ISLANDS = ["vb_carry", "vb_sum", "vb_cout", "vb_sout"]
BODY_WELLS = ["vb_cout", "vb_carry", "vb_sum", "vb_sout"]
# The kit's diode models do not converge with the characterisation's abstol and chgtol, so both
# netlists run with ngspice's own tolerances, gmin lowered, and a ten times finer step cap.
OPTIONS = "gmin=1e-18 method=gear"
STEPS = 500
ISLAND_DIODE = "sky130_fd_pr__model__parasitic__diode_pw2dn"      # p-well to deep n-well
WELL_DIODE = "sky130_fd_pr__model__parasitic__diode_pd2nw"        # substrate to n-well


def wells(gds):
    """{body net: (island area um2, island perimeter um, n-well area um2, n-well perimeter um)}."""
    if not Path(gds).is_file():
        raise FileNotFoundError(f"{gds}: missing")
    library = gdstk.read_gds(str(gds))
    cell = next(c for c in library.top_level() if c.name == CELL)
    boxes = {}
    for polygon in cell.polygons:
        (x0, y0), (x1, y1) = polygon.bounding_box()
        boxes.setdefault((polygon.layer, polygon.datatype), []).append((x0, y0, x1, y1))
    deep = boxes[(64, 18)]
    if len(deep) != 1:
        raise ValueError(f"{gds}: expected one deep n-well, found {len(deep)}")
    dx0, dy0, dx1, dy1 = deep[0]
    hole = (dx0 + 1.03, dy0 + 1.03, dx1 - 1.03, dy1 - 1.03)
    strips = sorted(b for b in boxes[(64, 20)] if b[0] > hole[0] and b[2] < hole[2] and b[1] >= hole[1] - 1e-6)
    edges = [hole[0]] + [x for b in strips for x in (b[0], b[2])] + [hole[2]]
    height = hole[3] - hole[1]
    islands = [(x1 - x0, height) for x0, x1 in zip(edges[::2], edges[1::2])]
    body = sorted((b for b in boxes[(64, 20)] if b[0] > dx1), key=lambda b: b[1])
    if len(islands) != len(ISLANDS) or len(body) != len(BODY_WELLS):
        raise ValueError(f"{gds}: {len(islands)} islands and {len(body)} body n-wells")
    found = {}
    for net, (w, h) in zip(ISLANDS, islands):
        found[net] = [w * h, 2 * (w + h)]
    for net, (x0, y0, x1, y1) in zip(BODY_WELLS, body):
        found[net] += [(x1 - x0) * (y1 - y0), 2 * (x1 - x0 + y1 - y0)]
    return found


def extracted_to_rails(netlist_path):
    """{body net: (fF to VPWR, fF to VGND)} summed over the extracted capacitors."""
    caps = {}
    for number, line in enumerate(Path(netlist_path).read_text().splitlines(), 1):
        words = line.split()
        if len(words) == 4 and words[0].lower().startswith("c"):
            try:
                a, b, value = words[1], words[2], float(words[3])
            except ValueError:
                raise ValueError(f"{netlist_path}:{number}: cannot read {line!r}") from None
            for net, rail in ((a, b), (b, a)):
                if net.startswith("vb_") and rail in ("VPWR", "VGND"):
                    caps.setdefault(net, [0.0, 0.0])[rail == "VGND"] += value * 1e15
    return caps


def diodes(found):
    lines = []
    for net, (area, perim, well_area, well_perim) in found.items():
        lines.append(f"xd_{net}_island {net} VPWR {ISLAND_DIODE} area={area:.4g} perim={perim:.4g}")
        lines.append(f"xd_{net}_well VGND {net} {WELL_DIODE} area={well_area:.4g} perim={well_perim:.4g}")
    return lines


def main():
    root = setup.ROOT
    corner = next(c for c in setup.corners() if c.name == "tt_027C_0v30")
    found = wells(root / "build" / "gds" / f"{CELL}.gds")
    extracted = extracted_to_rails(root / "build" / "extracted" / f"{CELL}.spice")
    print("| body net | island um2 / um | n-well um2 / um | extracted fF to VPWR / VGND |")
    print("|---|---|---|---|")
    for net, (area, perim, well_area, well_perim) in found.items():
        to_vpwr, to_vgnd = extracted.get(net, (0.0, 0.0))
        print(f"| {net} | {area:.2f} / {perim:.2f} | {well_area:.2f} / {well_perim:.2f} | {to_vpwr:.2f} / {to_vgnd:.2f} |")

    target = cell_info.load(root, CELL)
    text = Path(target.netlist).read_text()
    with_diodes = root / "build" / "study" / "well_junctions" / f"{CELL}_diodes.spice"
    with_diodes.parent.mkdir(parents=True, exist_ok=True)
    with_diodes.write_text(text.replace(f".ends {CELL}", "\n".join(diodes(found)) + f"\n.ends {CELL}"))
    edge = Edge(target, "A", 0, {"B": 0, "CIN": 0})
    history = setup.history_ns()
    measures = [("delay", "SUM", True)]
    print("\n| netlist | A to SUM rising, 2 us slew, 5 fF, history H (us) | vb_sum at the edge (V) |")
    print("|---|---|---|")
    for label, path in (("extracted", target.netlist), ("extracted with well diodes", with_diodes)):
        target.netlist = path
        job = transition_job("arc", [target], edge, corner, 2000, {"SUM": 5.0}, 5.0, history, STEPS, measures)
        # with the diodes the first steps failed to converge for some print steps; a round one serves
        words = job.analysis.split()
        words[1] = f"{float(words[2]) / 2000:.0e}"
        job.analysis = " ".join(words)
        job.measures.append(("body_v", f"tran {{key}} find v(x{CELL}.vb_sum) at={job.params['t2']:.6g}"))
        folder = root / "build" / "study" / "well_junctions" / label.split()[-1]
        with Session(folder, corner, netlist([target], 5.0), OPTIONS) as session:
            result = session.run([job])["arc"]
        print(f"| {label} | {result['delay_sum'] * 1e6:.2f} | {result['body_v']:.3f} |")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
