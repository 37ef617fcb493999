"""Characterises the library at every corner of the sign-off configuration, one ngspice session for
each cell and corner, sessions in parallel, and writes Liberty and Verilog views under build/."""

import argparse
import json
import os
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from . import body, liberty, setup, verilog
from .cells import NETLISTS, load
from .run import characterise, save

# Verilog min:typ:max
ORDER = ("tt_027C_0v50", "tt_027C_0v30", "ss_027C_0v30")
SPLIT_DEVICES = 100


def _split(cell):
    """Combinational cells with more devices than SPLIT_DEVICES in their netlist run a session for
    each input pin."""
    if cell.kind != "combinational" or len(cell.inputs) < 2:
        return False
    text = Path(cell.netlist).read_text()
    return sum(1 for line in text.splitlines() if line[:1] in "XxMm") > SPLIT_DEVICES


def _one(root, corner, grid, history_ns, build, name, options, netlists, pin=None, settled=False):
    folder = Path(build) / "char" / (f"{corner.name}_settled" if settled else corner.name) / (f"{name}_{pin}" if pin else name)
    result = characterise(root, corner, grid, history_ns, folder, [name], options, netlists,
                          [pin] if pin else None, settled)
    save(result, folder / "results.json")
    return result


def settled_result(result, settled, names):
    """The results of the GLBB cells names with their side-state tables from the settled runs, and
    every other figure from the runs after H."""
    whole = dict(result, cells={}, transients=settled["transients"], seconds=settled["seconds"])
    for name in names:
        if name not in settled["cells"] or "states" not in settled["cells"][name]:
            raise liberty.LibertyError(f"{name}: no settled tables; characterise it again")
        whole["cells"][name] = dict(result["cells"][name], states=settled["cells"][name]["states"])
    return whole


def _merge(entry, part):
    """A cell's figures with those of another session on other input pins added."""
    for key, value in part.items():
        if key in ("search", "arcs", "states", "capacitance"):
            for inner, figures in value.items():
                entry.setdefault(key, {}).setdefault(inner, {})
                entry[key][inner] = dict(entry[key][inner], **figures) if key == "search" else figures
        else:
            entry.setdefault(key, value)
    return entry


def _gather(parts):
    """One corner's results from those of its sessions, in the order given."""
    whole = dict(parts[0], cells={}, transients=0, seconds=0.0)
    for part in parts:
        for name, entry in part["cells"].items():
            _merge(whole["cells"].setdefault(name, {}), entry)
        whole["transients"] += part["transients"]
        whole["seconds"] = round(whole["seconds"] + part["seconds"], 1)
    return whole


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--build", default="build")
    parser.add_argument("--corners", help="comma-separated subset")
    parser.add_argument("--cells", help="comma-separated subset; the Liberty then holds only these")
    parser.add_argument("--netlists", default=NETLISTS,
                        help="folder of the cell netlists, build/extracted for signoff's own")
    parser.add_argument("--views-only", action="store_true",
                        help="write Liberty and Verilog from the results of the last run")
    args = parser.parse_args(argv)
    root = setup.ROOT
    corners = setup.corners()
    if args.corners:
        wanted = args.corners.split(",")
        corners = [c for c in corners if c.name in wanted]
    grids = setup.grids()
    history_ns = setup.history_ns()
    options = setup.spice_options()
    names = setup.library_cells()
    if args.cells:
        unknown = set(args.cells.split(",")) - set(names)
        if unknown:
            raise setup.SetupError(f"{setup.CONFIG}: no library cell {', '.join(sorted(unknown))}")
        names = [n for n in names if n in args.cells.split(",")]
    infos = {n: load(root, n, args.netlists) for n in names}
    logic = [n for n in names if infos[n].outputs]
    physical = [n for n in names if n not in logic]
    glbb = [n for n in logic if body.body_nets(infos[n].netlist)]
    for corner in corners:
        if corner.name not in grids:
            raise setup.SetupError(f"{setup.GRID}: no grid for {corner.name}")

    if args.views_only:
        results = {c.name: json.loads((Path(args.build) / "char" / c.name / "results.json").read_text())
                   for c in corners}
        settled = {c.name: json.loads((Path(args.build) / "char" / f"{c.name}_settled" / "results.json").read_text())
                   for c in corners} if glbb else {}
    else:
        # A session simulates its whole fixture in every transient, so each cell has a session of its
        # own, and a cell past SPLIT_DEVICES has one for each input pin. The largest go first, so that
        # the last sessions to start are short.
        order = sorted(logic, key=lambda n: -Path(infos[n].netlist).stat().st_size)
        # GLBB cells also run from settled states, for the min-delay tables
        sessions = [(n, pin, False) for n in order
                    for pin in (infos[n].inputs if _split(infos[n]) else [None])]
        sessions += [(n, pin, True) for n, pin, _ in sessions if n in glbb]
        with ProcessPoolExecutor(max_workers=min(len(os.sched_getaffinity(0)), len(sessions) * len(corners))) as pool:
            futures = {(c.name, n, pin, kind): pool.submit(_one, root, c, grids[c.name], history_ns, args.build, n,
                                                           options, args.netlists, pin, kind)
                       for n, pin, kind in sessions for c in corners}
            parts = {key: future.result() for key, future in futures.items()}
        results = {c.name: _gather([parts[(c.name, n, pin, False)] for n, pin, kind in sessions if not kind])
                   for c in corners}
        settled = {c.name: _gather([parts[(c.name, n, pin, True)] for n, pin, kind in sessions if kind])
                   for c in corners} if glbb else {}
        for name, result in results.items():
            save(result, Path(args.build) / "char" / name / "results.json")
            if glbb:
                save(settled[name], Path(args.build) / "char" / f"{name}_settled" / "results.json")

    for name, result in results.items():
        liberty.write(root, result, physical, Path(args.build) / "lib" / f"nudgebody__{name}.lib", names,
                      args.netlists)
        print(f"{name}: {result['transients']} transients in {result['seconds']} s of sessions")
        if glbb:
            liberty.write(root, settled_result(result, settled[name], glbb), [],
                          Path(args.build) / "lib" / f"nudgebody__{name}_settled.lib", glbb, args.netlists,
                          settled=True)
            print(f"{name}_settled: {settled[name]['transients']} transients in {settled[name]['seconds']} s of sessions")
    # a cell with no input, such as a tie, has no delay to write
    timed = [n for n in logic if infos[n].inputs]
    for cell in [n for n in names if n not in timed]:
        verilog.write(root / "cells" / cell / f"{cell}.v", Path(args.build) / "verilog" / f"{cell}.v", None)
    if set(ORDER) <= set(results):
        for cell in timed:
            tables = {c: verilog.liberty_delays(Path(args.build) / "lib" / f"nudgebody__{c}.lib", cell) for c in ORDER}
            verilog.write(root / "cells" / cell / f"{cell}.v", Path(args.build) / "verilog" / f"{cell}.v",
                          verilog.specify(tables, ORDER))


if __name__ == "__main__":
    sys.exit(main())
