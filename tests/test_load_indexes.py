"""Each output's own load index in the Liberty: its tables' templates, its max_capacitance and the
Verilog delays at its centre."""

import re
from pathlib import Path

import pytest

from nudgebody.characterise import liberty, setup, verilog
from nudgebody.studies.slew_points import liberty_table

ROOT = Path(__file__).resolve().parent.parent
SLEWS = [1.0, 2.0, 3.0, 4.0, 5.0]
SMALL = [0.5, 2.0, 5.0, 12.0, 30.0]
LARGE = [0.5, 2.0, 8.0, 30.0, 120.0]
OFFSETS = {"X": 1000.0, "Y": 2000.0}      # every entry of an output's tables says whose it is
TIMING = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
POWER = ("rise_power", "fall_power")


def _cell(root):
    """A cell of two outputs, X = A and Y = !A, with the files that the writer reads."""
    folder = root / "cells" / "nb_two"
    folder.mkdir(parents=True)
    (folder / "nb_two.v").write_text("module nb_two (input A, output X, output Y, inout VPWR, inout VGND);\n"
                                     "    assign X = A;\n    assign Y = ~A;\nendmodule\n")
    (folder / "nb_two.lef").write_text("MACRO nb_two\n  SIZE 1.38 BY 2.72 ;\nEND nb_two\n")
    (root / "netlists").mkdir()
    (root / "netlists" / "nb_two.spice").write_text(".subckt nb_two A X Y VPWR VGND\n.ends\n")


def _table(offset):
    return [[offset + 10 * i + j for j in range(5)] for i in range(len(SLEWS))]


def _result(loads_ff):
    arcs = {f"A/{output}/{edge}": {"delay_ns": _table(OFFSETS[output]), "slew_ns": _table(OFFSETS[output] + 100),
                                   "energy_fj": [[1.0] * 5 for _ in SLEWS]}
            for output in ("X", "Y") for edge in ("rise", "fall")}
    states = {f"A{'r' if before == 0 else 'f'}__{output}": {
        "pin": "A", "output": output, "before": before, "rises": (before == 0) == (output == "X"), "side": [],
        "delay_ns": _table(OFFSETS[output]), "slew_ns": _table(OFFSETS[output] + 100)}
        for output in ("X", "Y") for before in (0, 1)}
    entry = {"leakage_w": {"A=0": 1e-12, "A=1": 2e-12}, "arcs": arcs, "states": states,
             "sense": {"A/X": "positive_unate", "A/Y": "negative_unate"},
             "capacitance": {"A": {"rise_ff": 1.0, "fall_ff": 1.2}}}
    return {"corner": {"name": "tt_027C_0v30", "process": "tt", "vdd": 0.3, "temp": 27.0}, "history_ns": 400000.0,
            "grid": {"slews_ns": SLEWS, "loads_ff": loads_ff}, "cells": {"nb_two": entry}, "transients": 40}


def _write(tmp_path, loads_ff):
    _cell(tmp_path)
    path = tmp_path / "out.lib"
    liberty.write(tmp_path, _result(loads_ff), [], path, ["nb_two"], "netlists")
    return path


def _pin(text, cell, output):
    body = re.search(rf"\n  cell \({cell}\) \{{(.*?)\n  \}}", text, re.S).group(1)
    return re.search(rf"\n    pin \({output}\) \{{(.*?)\n    \}}", body, re.S).group(1)


def _power_index(text, pin_body, kind):
    template = re.search(rf"\b{kind} \((\w+)\)", pin_body).group(1)
    group = re.search(rf"power_lut_template \({template}\) \{{(.*?)\}}", text, re.S).group(1)
    return [float(v) for v in re.search(r'index_2 \("([^"]*)"\)', group).group(1).split(",")]


@pytest.mark.parametrize("x_loads, y_loads", [(SMALL, LARGE), (LARGE, SMALL)])
def test_each_output_carries_its_own_index(tmp_path, x_loads, y_loads):
    path = _write(tmp_path, {"nb_two": {"X": x_loads, "Y": y_loads}})
    text = path.read_text()
    for output, loads in (("X", x_loads), ("Y", y_loads)):
        pin_body = _pin(text, "nb_two", output)
        assert re.search(r"max_capacitance : ([0-9.]+);", pin_body).group(1) == f"{loads[-1]:g}"
        for kind in TIMING:
            slews, index, rows = liberty_table(path, "nb_two", "A", output, kind)
            assert (slews, index) == (SLEWS, loads)
            assert rows[0][0] == OFFSETS[output] + (100 if "transition" in kind else 0)
        for kind in POWER:
            assert _power_index(text, pin_body, kind) == loads
    # one delay and one energy template for each distinct index, none for another
    assert len(re.findall(r"lu_table_template \(delay_", text)) == 2
    assert len(re.findall(r"power_lut_template \(energy_", text)) == 2


def test_outputs_of_one_index_share_its_templates(tmp_path):
    text = _write(tmp_path, {"nb_two": {"X": LARGE, "Y": list(LARGE)}}).read_text()
    assert re.findall(r"lu_table_template \((\w+)\)", text) == [liberty.templates(SLEWS, LARGE)[0]]
    assert re.findall(r"power_lut_template \((\w+)\)", text) == [liberty.templates(SLEWS, LARGE)[1]]


@pytest.mark.parametrize("x_loads, y_loads", [(SMALL, LARGE), (LARGE, SMALL)])
def test_verilog_delays_are_each_tables_centre(tmp_path, x_loads, y_loads):
    path = _write(tmp_path, {"nb_two": {"X": x_loads, "Y": y_loads}})
    tables = {corner: verilog.liberty_delays(path, "nb_two") for corner in ("fast", "typical", "slow")}
    block = verilog.specify(tables, ("fast", "typical", "slow"))
    i, j = setup.CENTRE
    for output in ("X", "Y"):
        centre = f"{OFFSETS[output] + 10 * i + j:.3f}"
        assert f"(A => {output}) = ({centre}:{centre}:{centre}, {centre}:{centre}:{centre});" in block


@pytest.mark.parametrize("loads_ff, words", [
    (SMALL, "one load index for every output"),
    ({"nb_two": {"X": SMALL}}, "nb_two: the results hold no load index for Y"),
    ({"nb_other": {"X": SMALL, "Y": SMALL}}, "nb_two: the results hold no load index for X"),
])
def test_results_without_an_index_an_output_are_refused(tmp_path, loads_ff, words):
    with pytest.raises(liberty.LibertyError, match=words):
        _write(tmp_path, loads_ff)


def test_template_names_hold_the_size_and_the_load_points():
    assert liberty.templates(SLEWS + [6.0], LARGE) == ("delay_6x5_0p5_2_8_30_120", "energy_6x5_0p5_2_8_30_120")
    assert liberty.templates(SLEWS, SMALL) != liberty.templates(SLEWS, [0.5, 3.0, 8.0, 15.0, 30.0])


# COMMITTED LIBERTY
def mismatches(path, grid):
    """Every output pin of a Liberty file whose max_capacitance is not the top of its index in the grid,
    and every timing table that does not run on the grid's slews and that index."""
    text = Path(path).read_text()
    wrong, outputs = [], 0
    for cell, body in re.findall(r"\n  cell \((\w+)\) \{(.*?)\n  \}", text, re.S):
        for output, pin_body in re.findall(r"\n    pin \((\w+)\) \{(.*?)\n    \}", body, re.S):
            if "direction : output;" in pin_body:
                found = re.search(r"max_capacitance : ([0-9.eE+-]+);", pin_body)
                top = grid.loads(cell, output)[-1]
                if not found or float(found.group(1)) != top:
                    wrong.append(f"{cell} {output} max_capacitance {found and found.group(1)}, index top {top:g}")
                outputs += 1
        for kind in TIMING:
            for key in verilog.liberty_tables(path, cell, kind):
                related, output = key.split("/")
                slews, index, _ = liberty_table(path, cell, related, output, kind)
                if (slews, index) != (grid.slews_ns, grid.loads(cell, output)):
                    wrong.append(f"{cell} {related} to {output} {kind} on {index}")
    assert outputs, f"{path}: no output pin"
    return wrong


@pytest.mark.parametrize("corner", sorted(setup.SLEWS))
def test_committed_liberty_follows_the_grid(corner):
    path = ROOT / "lib" / f"nudgebody__{corner}.lib"
    assert mismatches(path, setup.grids()[corner]) == [], f"{path} does not follow lib/grid.toml"
