"""Characterisation speed: the same transients in one ngspice session and with one ngspice start
each, side by side, at tt_027C_0v30. Prints a table; nothing is asserted."""

import sys
import tempfile
import time
from pathlib import Path

from nudgebody.characterise import setup
from nudgebody.characterise.cells import load
from nudgebody.characterise.run import candidates
from nudgebody.characterise.fixture import Edge, netlist, transition_job
from nudgebody.spice.session import Session

COUNT = 12


def jobs(cells, corner, grid, history_ns):
    found = []
    for cell in cells:
        for candidate in candidates(cell)[:COUNT // len(cells)]:
            edge = Edge(cell, candidate.pin, candidate.before, dict(candidate.side))
            loads = {o: grid.loads_ff[0] for o in cell.outputs}
            loads[candidate.output] = grid.loads_ff[2]
            found.append(transition_job(f"b{len(found)}", cells, edge, corner, grid.slews_ns[2], loads,
                                        grid.loads_ff[0], history_ns, setup.WINDOW_STEPS,
                                        [("delay", candidate.output, candidate.rises)]))
    return found


def main():
    corner = next(c for c in setup.corners() if c.name == "tt_027C_0v30")
    grid = setup.grids()[corner.name]
    cells = [load(setup.ROOT, n) for n in ("nb_inv_1", "nb_fa_zbb_1", "nb_fa_glbb_1")]
    options = setup.spice_options()
    work = Path(tempfile.mkdtemp(prefix="session_speed_"))
    batch = jobs(cells, corner, grid, setup.history_ns())
    deck = netlist(cells, grid.loads_ff[0])

    start = time.time()
    with Session(work / "one", corner, deck, options) as session:
        together = session.run(batch)
    one = time.time() - start

    start = time.time()
    apart = {}
    for index, job in enumerate(batch):
        with Session(work / f"each{index}", corner, deck, options) as session:
            apart.update(session.run([job]))
    each = time.time() - start

    worst = max(abs(together[j.name][k] / apart[j.name][k] - 1) for j in batch for k in together[j.name])
    print("| transients | one session (s) | one start each (s) | ratio | largest difference |")
    print("|---|---|---|---|---|")
    print(f"| {len(batch)} | {one:.1f} | {each:.1f} | {each / one:.1f} | {worst:.2e} |")


if __name__ == "__main__":
    sys.exit(main())
