"""Delay of one GLBB arc against the time since its output last switched."""

from pathlib import Path

from ..characterise import cells as cell_info
from ..characterise.fixture import Edge, netlist, transition_job
from ..spice.session import Session

HISTORIES_US = [2, 5, 10, 20, 50, 100, 200, 500, 1000, 2000, 5000]
WINDOW_STEPS = 200
SETTLED_US = 20000


def curve(root, corner, folder, cell, pin, output, before, side, slew_ns, load_ff, histories_us=HISTORIES_US,
          options="gmin=1e-18"):
    """Delay in ns of one edge against the time from the previous output edge (50 %) to this
    input edge (50 %), in us."""
    target = cell_info.load(root, cell)
    edge = Edge(target, pin, before, side)
    rises = target.evaluate(output, edge.levels()) == 1
    opposite = Edge(target, pin, 1 - before, side)
    with Session(Path(folder), corner, netlist([target], load_ff), options) as session:
        # the previous edge itself, with its own output settled beforehand
        first = transition_job("previous", [target], opposite, corner, slew_ns, {output: load_ff}, load_ff,
                               SETTLED_US * 1000, WINDOW_STEPS, [("delay", output, not rises)])
        previous_ns = session.run([first])["previous"][f"delay_{output.lower()}"] * 1e9
        jobs = []
        for index, history in enumerate(histories_us):
            gap_ns = previous_ns + history * 1000
            job = transition_job(f"h{index}", [target], edge, corner, slew_ns, {output: load_ff}, load_ff,
                                 gap_ns, WINDOW_STEPS, [("delay", output, rises)])
            t2 = job.times["t2"]
            stop = t2 + SETTLED_US * 1e-6 / 10
            job.analysis = f"tran {stop / 4000:.6g} {stop:.6g} 0 {min(gap_ns * 1e-9, stop - t2) / 50:.6g}"
            jobs.append(job)
        results = session.run(jobs)
    return previous_ns, [(history, results[f"h{i}"][f"delay_{output.lower()}"] * 1e9)
                         for i, history in enumerate(histories_us)]


# the carry arc of the timing study's short-history cases: CIN falling with A 1 and B 0, after a
# rising COUT, at the first slew of the index and a routed carry net's load
CARRY_HISTORIES_US = [2, 5, 10, 20, 50, 100, 400, 2000]


def main(argv=None):
    import sys

    from ..characterise import setup

    argv = sys.argv[1:] if argv is None else argv
    if argv[:1] == ["settled"]:
        from . import settled
        return settled.main(argv[1:])
    root = setup.ROOT
    options = setup.spice_options()
    if argv == ["carry"]:
        corner = {c.name: c for c in setup.corners()}["tt_027C_0v30"]
        folder = root / "build" / "study" / "history" / "carry_tt_027C_0v30"
        previous, points = curve(root, corner, folder, "nb_fa_glbb_1", "CIN", "COUT", 1, {"A": 1, "B": 0}, 750,
                                 16.5, CARRY_HISTORIES_US, options)
        print("| corner | previous edge (us) | " + " | ".join(f"{h} us" for h in CARRY_HISTORIES_US) + " |")
        print("|---|---|" + "---|" * len(CARRY_HISTORIES_US))
        print(f"| {corner.name} | {previous / 1000:.2f} | " + " | ".join(f"{d / 1000:.2f}" for _, d in points) + " |")
        return 0
    if argv:
        print("usage: python -m nudgebody.studies.history [carry | settled [-j N] [--corner NAME]]", file=sys.stderr)
        return 2
    wanted = {"tt_027C_0v30": 2000, "ss_027C_0v30": 8000}
    print("| corner | cell | previous edge (us) | " + " | ".join(f"{h} us" for h in HISTORIES_US) + " |")
    print("|---|---|---|" + "---|" * len(HISTORIES_US))
    for corner in setup.corners():
        if corner.name not in wanted:
            continue
        for cell in ("nb_fa_glbb_1", "nb_fa_zbb_6"):
            folder = root / "build" / "study" / "history" / f"{corner.name}_{cell}"
            previous, points = curve(root, corner, folder, cell, "A", "SUM", 0, {"B": 0, "CIN": 0},
                                     wanted[corner.name], 5.0, options=options)
            cells = " | ".join(f"{d / 1000:.2f}" for _, d in points)
            print(f"| {corner.name} | {cell} | {previous / 1000:.2f} | {cells} |")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
