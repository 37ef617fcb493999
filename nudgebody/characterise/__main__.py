"""Characterises the library at every corner of the sign-off configuration, one session a
corner, corners in parallel, and writes Liberty and Verilog views under build/."""

import argparse
import json
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from . import liberty, setup, verilog
from .cells import NETLISTS, load
from .run import characterise, save

# Verilog min:typ:max
ORDER = ("tt_027C_0v50", "tt_027C_0v30", "ss_027C_0v30")


def _one(root, corner, grid, history_ns, build, names, options, netlists):
    folder = Path(build) / "char" / corner.name
    result = characterise(root, corner, grid, history_ns, folder, names, options, netlists)
    save(result, folder / "results.json")
    return result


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
    logic = [n for n in names if load(root, n, args.netlists).outputs]
    physical = [n for n in names if n not in logic]
    for corner in corners:
        if corner.name not in grids:
            raise setup.SetupError(f"{setup.GRID}: no grid for {corner.name}")

    if args.views_only:
        results = {c.name: json.loads((Path(args.build) / "char" / c.name / "results.json").read_text())
                   for c in corners}
    else:
        with ProcessPoolExecutor(max_workers=len(corners)) as pool:
            futures = {c.name: pool.submit(_one, root, c, grids[c.name], history_ns, args.build, logic, options,
                                           args.netlists)
                       for c in corners}
            results = {name: future.result() for name, future in futures.items()}

    for name, result in results.items():
        liberty.write(root, result, physical, Path(args.build) / "lib" / f"nudgebody__{name}.lib", names,
                      args.netlists)
        print(f"{name}: {result['transients']} transients in {result['seconds']} s")
    for cell in physical:
        verilog.write(root / "cells" / cell / f"{cell}.v", Path(args.build) / "verilog" / f"{cell}.v", None)
    if set(ORDER) <= set(results):
        for cell in logic:
            tables = {c: verilog.liberty_delays(Path(args.build) / "lib" / f"nudgebody__{c}.lib", cell) for c in ORDER}
            verilog.write(root / "cells" / cell / f"{cell}.v", Path(args.build) / "verilog" / f"{cell}.v",
                          verilog.specify(tables, ORDER))


if __name__ == "__main__":
    sys.exit(main())
