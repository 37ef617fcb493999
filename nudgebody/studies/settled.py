"""Early derate of the GLBB cells: each arc's delay after a settled history against its delay after H."""

import argparse
import json
import math
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from decimal import ROUND_FLOOR, Decimal
from pathlib import Path

from ..characterise import setup
from ..characterise.cells import load
from ..characterise.fixture import Edge, netlist, transition_job
from ..characterise.run import candidates
from ..spice.session import SpiceError, Session

ROOT = setup.ROOT
WORK = ROOT / "build" / "study" / "settled"
GLBB_CELLS = ("nb_fa_glbb_1", "nb_aoi22_glbb_1")
SETTLED_NS = 20e6               # S
LONGER_NS = 80e6                # S2, run at the grid centre only
HISTORIES = {"H": None, "S": SETTLED_NS, "S2": LONGER_NS}
PLACES = 3                      # the derate is rounded down to this many decimals

# CARRY CHECK: the arc of the history study's carry table, CIN falling with A 1 and B 0 at 750 ns
# and 16.5 fF, which took 5.33 us after 400 us and 4.87 us after 2 ms at tt_027C_0v30
CARRY_CORNER, CARRY_CELL, CARRY_ARC = "tt_027C_0v30", "nb_fa_glbb_1", "CINf_A1B0_COUT"
CARRY_POINT = (750.0, 16.5)
CARRY_HAND_US = {"H": 5.33, "S": 4.87}
CARRY_TOLERANCE = 0.03


class StudyError(ValueError):
    pass


@dataclass(frozen=True)
class Task:
    corner: object
    cell: str
    arc: str
    points: tuple       # ((label, slew ns, load fF, histories), ...)
    history_ns: float
    options: str
    folder: Path


def delay_jobs(cell, candidate, corner, history_ns, points):
    """One job for each point and history, named label_history. The window after the edge and the
    time step cap stay those of H at every history, so that only the history differs."""
    edge = Edge(cell, candidate.pin, candidate.before, dict(candidate.side))
    first = setup.FIRST_LOAD_FF
    jobs = []
    for label, slew_ns, load_ff, histories in points:
        loads = dict({output: first for output in cell.outputs}, **{candidate.output: load_ff})
        for history in histories:
            held = history_ns if HISTORIES[history] is None else HISTORIES[history]
            jobs.append(transition_job(f"{label}_{history}", [cell], edge, corner, slew_ns, loads, first, held,
                                       setup.WINDOW_STEPS, [("delay", candidate.output, candidate.rises)],
                                       window_ns=history_ns, step_ns=history_ns / setup.WINDOW_STEPS, after_ramp=True))
    return jobs


def run_task(task):
    """{label: {history: delay ns}} of one arc, or the reason it failed."""
    try:
        cell = load(ROOT, task.cell)
        found = {c.name: c for c in candidates(cell)}
        if task.arc not in found:
            raise StudyError(f"{task.cell} has no arc {task.arc}")
        candidate = found[task.arc]
        jobs = delay_jobs(cell, candidate, task.corner, task.history_ns, task.points)
        with Session(task.folder, task.corner, netlist([cell], setup.FIRST_LOAD_FF), task.options) as session:
            values = session.run(jobs)
        key = f"delay_{candidate.output.lower()}"
        delays = {}
        for job in jobs:
            label, history = job.name.rsplit("_", 1)
            delays.setdefault(label, {})[history] = values[job.name][key] * 1e9
        return delays
    except (SpiceError, StudyError, OSError, ValueError) as error:
        return f"{task.corner.name} {task.cell} {task.arc}: {error}"


def point_label(i, j):
    return f"g{i}{j}"


def plan(corner_names=None, work=WORK):
    options = setup.spice_options()
    history_ns = setup.history_ns()
    grids = setup.grids()
    corners = setup.corners()
    known = {corner.name for corner in corners}
    unknown = sorted(set(corner_names or ()) - known)
    if unknown:
        raise StudyError(f"{setup.CONFIG}: no corner {unknown[0]}")
    tasks = []
    for corner in corners:
        if corner_names and corner.name not in corner_names:
            continue
        if corner.name not in grids:
            raise StudyError(f"{setup.GRID}: no grid for {corner.name}")
        grid = grids[corner.name]
        for name in GLBB_CELLS:
            cell = load(ROOT, name)
            for candidate in candidates(cell):
                index = grid.loads(name, candidate.output)
                points = []
                for i, j in grid.search_points():
                    histories = ("H", "S", "S2") if (i, j) == setup.CENTRE else ("H", "S")
                    points.append((point_label(i, j), grid.slews_ns[i], index[j], histories))
                if (corner.name, name, candidate.name) == (CARRY_CORNER, CARRY_CELL, CARRY_ARC):
                    points.append(("carry",) + CARRY_POINT + (("H", "S"),))
                tasks.append(Task(corner, name, candidate.name, tuple(points), history_ns, options,
                                  work / corner.name / name / candidate.name))
    return tasks


def run(tasks, workers=1):
    """{(corner, cell, arc): delays} of every task; any failure fails the whole study, naming each."""
    if workers == 1:
        found = [run_task(task) for task in tasks]
    else:
        with ProcessPoolExecutor(max_workers=workers) as pool:
            found = list(pool.map(run_task, tasks))
    failures = [entry for entry in found if isinstance(entry, str)]
    if failures:
        raise StudyError(f"{len(failures)} of {len(tasks)} runs failed:\n" + "\n".join(failures))
    return {(task.corner.name, task.cell, task.arc): entry for task, entry in zip(tasks, found)}


# RATIOS
def delay(delays, where, label, history):
    """One delay in ns, or a StudyError naming it when it is missing, not a number or not positive."""
    value = delays.get(label, {}).get(history)
    if value is None:
        raise StudyError(f"{where} {label}: no delay after {history}")
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise StudyError(f"{where} {label}: delay after {history} is {value!r}, not a positive number")
    if not math.isfinite(value) or value <= 0:
        raise StudyError(f"{where} {label}: delay after {history} is {value:.6g} ns, not a positive number")
    return float(value)


def ratios(arcs, labels, numerator="S", denominator="H"):
    """[(ratio, arc, label)] of every arc {arc: {label: {history: ns}}} at every label, in name order.
    Every delay is read before any fails, so that the error lists each one that is missing or bad."""
    found, errors = [], []
    for arc in sorted(arcs):
        for label in labels:
            try:
                found.append((delay(arcs[arc], arc, label, numerator) / delay(arcs[arc], arc, label, denominator),
                              arc, label))
            except StudyError as error:
                errors.append(str(error))
    if errors:
        raise StudyError(f"{len(errors)} of {len(arcs) * len(labels)} points failed: " + "; ".join(errors))
    return found


def least(found, sign=1):
    """The least (ratio, arc, label), or with sign -1 the largest; a tie goes to the first in the list."""
    if not found:
        raise StudyError("no ratio to pick from")
    return min(found, key=lambda entry: sign * entry[0])


def largest(found):
    return least(found, -1)


def rounded_down(ratio, places=PLACES):
    """ratio rounded toward zero at places decimals, taken from its shortest decimal form so that
    0.914 stays 0.914."""
    if isinstance(ratio, bool) or not isinstance(ratio, (int, float)) or not math.isfinite(ratio) or ratio <= 0:
        raise StudyError(f"ratio {ratio!r} is not a positive number")
    return float(Decimal(repr(float(ratio))).quantize(Decimal(1).scaleb(-places), rounding=ROUND_FLOOR))


def summary(results, corner, cell, labels):
    """Least and largest S / H ratio over the arcs and labels of one cell, and the largest change
    from S to S2 at the centre."""
    arcs = {arc: delays for (name, owner, arc), delays in results.items() if name == corner and owner == cell}
    if not arcs:
        raise StudyError(f"{corner} {cell}: no arc was run")
    found = ratios(arcs, labels)
    centre = point_label(*setup.CENTRE)
    changes = [(abs(ratio - 1), ratio - 1, arc, label) for ratio, arc, label in ratios(arcs, [centre], "S2", "S")]
    widest = max(changes, key=lambda entry: entry[0])
    return {"least": least(found), "largest": largest(found), "change": widest[1:], "count": len(found)}


def derate(summaries):
    """The early derate of one corner from the summaries of its cells: the least ratio rounded down."""
    return rounded_down(least([entry["least"] for entry in summaries])[0])


# REPORT
def describe(label, grid, cell, arc):
    if not label.startswith("g"):
        return label
    i, j = int(label[1]), int(label[2])
    output = arc.rsplit("_", 1)[1]
    return f"{grid.slews_ns[i]:g} ns, {grid.loads(cell, output)[j]:g} fF"


def report(results, corner_names):
    """The markdown table, the early derate of every corner whose cells all passed, and the failures."""
    grids = setup.grids()
    lines = ["| corner | cell | least S/H | at | largest S/H | at | S to S2 |",
             "|---|---|---|---|---|---|---|"]
    factors, failures = {}, []
    for corner in corner_names:
        grid = grids[corner]
        labels = [point_label(i, j) for i, j in grid.search_points()]
        found = []
        for cell in GLBB_CELLS:
            try:
                entry = summary(results, corner, cell, labels)
            except StudyError as error:
                failures.append(f"{corner} {cell}: {error}")
                lines.append(f"| {corner} | {cell} | fails | | | | |")
                continue
            found.append(entry)
            low, high, change = entry["least"], entry["largest"], entry["change"]
            lines.append(f"| {corner} | {cell} | {low[0]:.4f} | {low[1]}, {describe(low[2], grid, cell, low[1])} | "
                         f"{high[0]:.4f} | {high[1]}, {describe(high[2], grid, cell, high[1])} | "
                         f"{change[0] * 100:+.3f} % ({change[1]}) |")
        if len(found) == len(GLBB_CELLS):
            factors[corner] = derate(found)
    # least S/H of both cells at each search point, in the order of Grid.search_points
    lines += ["", "| corner | centre | first slew, first load | first slew, top load | top slew, first load | "
                  "top slew, top load |", "|---|" + "---|" * 5]
    for corner in corner_names:
        row = []
        for i, j in grids[corner].search_points():
            label = point_label(i, j)
            arcs = {(cell, arc): delays for (name, cell, arc), delays in results.items() if name == corner}
            try:
                found = least(ratios(arcs, [label]))[0]
            except StudyError:
                found = None
            row.append("fails" if found is None else f"{found:.3f}")
        lines.append(f"| {corner} | " + " | ".join(row) + " |")
    lines += ["", "| corner | early derate |", "|---|---|"]
    lines += [f"| {corner} | {f'{factors[corner]:.3f}' if corner in factors else 'fails'} |" for corner in corner_names]
    if CARRY_CORNER in corner_names:
        try:
            lines += ["", carry_check(results.get((CARRY_CORNER, CARRY_CELL, CARRY_ARC), {}))]
        except StudyError as error:
            failures.append(str(error))
    return "\n".join(lines), factors, failures


def carry_check(delays, tolerance=CARRY_TOLERANCE):
    """The carry arc's delays after H and S against the history study's, within tolerance either way."""
    where = f"carry check, {CARRY_CORNER} {CARRY_CELL} {CARRY_ARC}"
    found = {history: delay(delays, where, "carry", history) for history in ("H", "S")}
    for history, value in found.items():
        hand = CARRY_HAND_US[history] * 1000
        if abs(value / hand - 1) > tolerance:
            raise StudyError(f"{where}: {value:.1f} ns after {history}, against {hand:.0f} ns from the history study, "
                             f"more than {tolerance:.0%} apart")
    return (f"Carry check, {CARRY_ARC} at {CARRY_POINT[0]:g} ns and {CARRY_POINT[1]:g} fF: {found['H'] / 1000:.3f} us "
            f"after H and {found['S'] / 1000:.3f} us after S, ratio {found['S'] / found['H']:.4f}; the history study "
            f"gave {CARRY_HAND_US['H']} us after 400 us and {CARRY_HAND_US['S']} us after 2 ms, ratio "
            f"{CARRY_HAND_US['S'] / CARRY_HAND_US['H']:.4f}.")


def save(results, seconds, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    data = {"seconds": seconds, "arcs": [{"corner": corner, "cell": cell, "arc": arc, "delays_ns": delays}
                                         for (corner, cell, arc), delays in sorted(results.items())]}
    temporary = path.with_suffix(".tmp")
    temporary.write_text(json.dumps(data, indent=1, sort_keys=True))
    temporary.replace(path)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m nudgebody.studies.history settled")
    parser.add_argument("--corner", action="append", help="a corner of the sign-off configuration")
    parser.add_argument("-j", "--jobs", type=int, default=1)
    args = parser.parse_args(argv)
    started = time.time()
    try:
        tasks = plan(args.corner)
        results = run(tasks, args.jobs)
        seconds = round(time.time() - started, 1)
        save(results, seconds, WORK / "results.json")
        corner_names = list(dict.fromkeys(task.corner.name for task in tasks))
        table, _, failures = report(results, corner_names)
    except (StudyError, SpiceError, setup.SetupError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(table)
    print(f"\n{len(tasks)} sessions, {seconds:.0f} s with {args.jobs} workers")
    for failure in failures:
        print(f"error: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
