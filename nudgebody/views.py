"""LEF abstracts through Magic, port directions from the cell's Verilog model."""

import os
import re
import subprocess
import tempfile
from pathlib import Path

from .kit import kit_file
from .schematic import read

ROOT = Path(__file__).resolve().parent.parent
POWER = {"VPWR": "power", "VPB": "power", "VGND": "ground", "VNB": "ground"}


class ViewError(RuntimeError):
    pass


def directions(verilog):
    text = Path(verilog).read_text()
    found = dict((name, kind) for kind, name in re.findall(r"\b(input|output|inout)\s+(?:wire\s+|reg\s+)?(\w+)", text))
    if not found:
        raise ViewError(f"{verilog}: no port directions")
    return found


def magicrc():
    return kit_file("libs.tech", "magic", "sky130A.magicrc")


def write_lef(cell, gds, lef, site="nb_core"):
    folder = ROOT / "cells" / cell
    ports = read(folder / f"{cell}.spice", cell).ports
    kinds = directions(folder / f"{cell}.v")
    words = []
    for port in ports:
        if port not in kinds:
            raise ViewError(f"{folder / (cell + '.v')}: no direction for {port}")
        use = POWER.get(port, "signal")
        kind = "inout" if use != "signal" else kinds[port]
        words += [port, kind, use]

    lef = Path(lef)
    lef.parent.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory() as work:
        partial = Path(work) / f"{cell}.lef"
        env = dict(os.environ, CELL=cell, GDS=str(Path(gds).resolve()), LEF=str(partial),
                   SITE=site, PORTS=" ".join(words))
        result = subprocess.run(
            ["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc()), str(ROOT / "scripts" / "write_lef.tcl")],
            cwd=work, env=env, capture_output=True, text=True)
        if result.returncode or not partial.exists():
            raise ViewError(f"{cell}: Magic wrote no LEF\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
        os.replace(partial, lef)
