"""One Liberty timing group for each side state of a combinational arc, with its when condition."""

import math
import re
import subprocess

import pytest

from nudgebody.characterise import liberty, verilog

SLEWS = [1.0, 2.0, 3.0]
LOADS = [0.5, 2.0, 5.0]


def _cell(root):
    """Y = A ^ B: A moves Y in both states of B, with opposite senses."""
    folder = root / "cells" / "nb_xor"
    folder.mkdir(parents=True)
    (folder / "nb_xor.v").write_text("module nb_xor (input A, input B, output Y, inout VPWR, inout VGND);\n"
                                     "    assign Y = A ^ B;\nendmodule\n")
    (folder / "nb_xor.lef").write_text("MACRO nb_xor\n  SIZE 2.76 BY 2.72 ;\nEND nb_xor\n")
    (root / "netlists").mkdir()
    (root / "netlists" / "nb_xor.spice").write_text(".subckt nb_xor A B Y VPWR VGND\n.ends\n")


def _table(base):
    return [[base + 10 * i + j for j in range(len(LOADS))] for i in range(len(SLEWS))]


def _state(pin, before, side_level, base):
    other = "B" if pin == "A" else "A"
    rises = (before == 0) != bool(side_level)
    side = f"{other}{side_level}"
    name = f"{pin}{'r' if before == 0 else 'f'}_{side}_Y"
    return name, {"pin": pin, "output": "Y", "before": before, "rises": rises, "side": [[other, side_level]],
                  "delay_ns": _table(base), "slew_ns": _table(base + 500)}


def _result(bases):
    """bases {(pin, before, side level): first delay entry}."""
    states = dict(_state(pin, before, level, base) for (pin, before, level), base in bases.items())
    arcs = {f"{pin}/Y/{edge}": {"delay_ns": _table(9000), "slew_ns": _table(9500), "energy_fj": [[1.0] * 3] * 3}
            for pin in ("A", "B") for edge in ("rise", "fall")}
    entry = {"leakage_w": {"A=0,B=0": 1e-12, "A=0,B=1": 1e-12, "A=1,B=0": 1e-12, "A=1,B=1": 1e-12},
             "arcs": arcs, "states": states, "sense": {"A/Y": "non_unate", "B/Y": "non_unate"},
             "capacitance": {"A": {"rise_ff": 1.0, "fall_ff": 1.0}, "B": {"rise_ff": 1.0, "fall_ff": 1.0}}}
    return {"corner": {"name": "tt_027C_0v50", "process": "tt", "vdd": 0.5, "temp": 27.0}, "history_ns": 400000.0,
            "grid": {"slews_ns": SLEWS, "loads_ff": {"nb_xor": {"Y": LOADS}}}, "cells": {"nb_xor": entry},
            "transients": 8}


BASES = {("A", 0, 0): 100, ("A", 1, 0): 200, ("A", 0, 1): 300, ("A", 1, 1): 400,
         ("B", 0, 0): 150, ("B", 1, 0): 250, ("B", 0, 1): 350, ("B", 1, 1): 450}


def _write(tmp_path, bases=BASES):
    _cell(tmp_path)
    path = tmp_path / "out.lib"
    liberty.write(tmp_path, _result(bases), [], path, ["nb_xor"], "netlists")
    return path


def _groups(text, pin):
    found = []
    for timing in re.findall(r"timing \(\) \{(.*?)\n      \}", text, re.S):
        if f'related_pin : "{pin}"' in timing:
            when = re.search(r'when : "([^"]*)"', timing)
            sense = re.search(r"timing_sense : (\w+);", timing).group(1)
            first = {kind: float(re.search(rf"{kind} \(\w+\) \{{\s*values \( \\\s*\"([0-9.e+-]+)", timing).group(1))
                     for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
            found.append((when.group(1) if when else None, sense, first))
    return found


def test_each_side_state_has_its_own_group(tmp_path):
    groups = _groups(_write(tmp_path).read_text(), "A")
    # B low: A rising raises Y; B high: A rising drops Y
    assert groups == [
        ("!B", "positive_unate", {"cell_rise": 100, "cell_fall": 200, "rise_transition": 600, "fall_transition": 700}),
        ("B", "negative_unate", {"cell_rise": 400, "cell_fall": 300, "rise_transition": 900, "fall_transition": 800}),
    ]


def test_arc_of_one_side_state_has_no_condition(tmp_path):
    bases = {key: value for key, value in BASES.items() if key[0] == "A" or key[2] == 0}
    result = _result(bases)
    # B moves Y only with A low here, as in a gate whose other states hold the output
    _cell(tmp_path)
    path = tmp_path / "out.lib"
    liberty.write(tmp_path, result, [], path, ["nb_xor"], "netlists")
    assert [(when, sense) for when, sense, _ in _groups(path.read_text(), "B")] == [(None, "positive_unate")]


@pytest.mark.parametrize("slow_first", [True, False])
def test_slowest_of_the_groups_in_both_orders(tmp_path, slow_first):
    low, high = (500, 100) if slow_first else (100, 500)
    bases = {**BASES, ("A", 0, 0): low, ("A", 1, 1): high}
    tables = verilog.liberty_tables(_write(tmp_path, bases), "nb_xor", "cell_rise")
    assert tables["A/Y"][1][0][0] == max(low, high)
    groups = verilog.liberty_groups(tmp_path / "out.lib", "nb_xor", "cell_rise")["A/Y"]
    assert sorted(rows[0][0] for _, _, rows in groups) == sorted((low, high))


def test_missing_edge_of_a_side_state_fails(tmp_path):
    bases = {key: value for key, value in BASES.items() if key != ("A", 1, 1)}
    with pytest.raises(liberty.LibertyError, match="A to Y with B has no rise edge"):
        _write(tmp_path, bases)
    assert not (tmp_path / "out.lib").exists()


@pytest.mark.parametrize("value", [math.nan, -5.0, 0.0, "12", None])
def test_garbled_table_entry_fails(tmp_path, value):
    result = _result(BASES)
    result["cells"]["nb_xor"]["states"]["Ar_B0_Y"]["delay_ns"][1][2] = value
    _cell(tmp_path)
    with pytest.raises(liberty.LibertyError, match="Ar_B0_Y delay_ns: a table entry"):
        liberty.write(tmp_path, result, [], tmp_path / "out.lib", ["nb_xor"], "netlists")
    assert not (tmp_path / "out.lib").exists()


def test_results_without_side_states_fail(tmp_path):
    result = _result(BASES)
    del result["cells"]["nb_xor"]["states"]
    _cell(tmp_path)
    with pytest.raises(liberty.LibertyError, match="no side-state tables"):
        liberty.write(tmp_path, result, [], tmp_path / "out.lib", ["nb_xor"], "netlists")


def _arrivals(tmp_path, libraries):
    """Earliest and latest arrival of a rising Y from port a through one nb_xor in OpenSTA, with
    libraries [(flag, path)] read in that order."""
    (tmp_path / "top.v").write_text("module top (input a, input b, output y);\n"
                                    "    nb_xor gate (.A(a), .B(b), .Y(y));\nendmodule\n")
    reads = "\n".join(f"read_liberty {flag} {path}".replace("  ", " ") for flag, path in libraries)
    (tmp_path / "run.tcl").write_text(f"""{reads}
read_verilog {tmp_path / 'top.v'}
link_design top
create_clock -name clk -period 10000
set_input_delay 0 -clock clk [get_ports a]
set_output_delay 0 -clock clk [all_outputs]
set_input_transition 1 [all_inputs]
set_load 0.5 [get_ports y]
report_checks -path_delay min -from [get_ports a] -rise_to [get_ports y] -digits 1
report_checks -path_delay max -from [get_ports a] -rise_to [get_ports y] -digits 1
""")
    run = subprocess.run(["sta", "-no_init", "-exit", str(tmp_path / "run.tcl")], capture_output=True, text=True)
    assert "Warning" not in run.stdout + run.stderr, run.stdout + run.stderr
    return [float(v) for v in re.findall(r"^\s*([0-9.]+)\s+data arrival time", run.stdout, re.M)]


def test_timer_takes_the_fastest_state_for_min_and_the_slowest_for_max(tmp_path):
    """OpenSTA on a one-gate netlist: Y rises 100 ns after A rises with B low and 400 ns after A falls
    with B high (the first entries of those groups), so the earliest Y rise is 100 and the latest 400."""
    assert _arrivals(tmp_path, [("", _write(tmp_path))]) == [100.0, 400.0]


# SETTLED LIBRARY
def _write_settled(tmp_path, bases):
    path = tmp_path / "settled.lib"
    liberty.write(tmp_path, _result(bases), [], path, ["nb_xor"], "netlists", settled=True)
    return path


def test_settled_library_takes_a_negative_delay_and_names_itself(tmp_path):
    _cell(tmp_path)
    text = _write_settled(tmp_path, {**BASES, ("A", 0, 0): -40}).read_text()
    assert "library (nudgebody__tt_027C_0v50_settled) {" in text and "SETTLED:" in text
    assert _groups(text, "A")[0][2]["cell_rise"] == -40


def test_settled_library_refuses_a_negative_slew(tmp_path):
    _cell(tmp_path)
    result = _result(BASES)
    result["cells"]["nb_xor"]["states"]["Ar_B0_Y"]["slew_ns"][0][0] = -1.0
    with pytest.raises(liberty.LibertyError, match="Ar_B0_Y slew_ns: a table entry"):
        liberty.write(tmp_path, result, [], tmp_path / "settled.lib", ["nb_xor"], "netlists", settled=True)


def test_timer_reads_the_settled_library_for_min_delays_only(tmp_path):
    """Y rises 100 ns after A in the library after H and 50 ns in the settled one: the earliest
    arrival takes the settled table, the latest keeps 400 ns from the library after H."""
    path = _write(tmp_path)
    settled = _write_settled(tmp_path, {key: value / 2 for key, value in BASES.items()})
    assert _arrivals(tmp_path, [("", path), ("-min", settled)]) == [50.0, 400.0]


def test_settled_results_without_tables_fail():
    from nudgebody.characterise.__main__ import settled_result
    result = _result(BASES)
    with pytest.raises(liberty.LibertyError, match="nb_xor: no settled tables"):
        settled_result(result, {"cells": {}, "transients": 0, "seconds": 0.0}, ["nb_xor"])
    whole = settled_result(result, {"cells": {"nb_xor": {"states": {"x": 1}}}, "transients": 3, "seconds": 1.0},
                           ["nb_xor"])
    assert whole["cells"]["nb_xor"]["states"] == {"x": 1} and whole["cells"]["nb_xor"]["leakage_w"]
    assert whole["transients"] == 3


def test_settled_library_holds_no_internal_power(tmp_path):
    after_h = _write(tmp_path).read_text()
    settled = _write_settled(tmp_path, BASES).read_text()
    assert "internal_power" not in settled and "cell_rise" in settled and "rise_capacitance" in settled
    assert "internal_power" in after_h
