import re

import pytest

from nudgebody.characterise import __main__ as characterise_main
from nudgebody.characterise import cells, setup
from nudgebody.characterise.run import Candidate, pick_point, slowest
from nudgebody.spice.session import Job, Session, SpiceError, check_operating_point, parse

GOOD_GRID = """[c]
slews_ns = [1, 2, 3, 4, 5]

[loads_ff]
inv.Y = [0.5, 2, 5, 12, 30]
buf.X = [0.5, 2, 8, 30, 120]
tie.HI = [0.5, 2, 7, 27, 100]
tie.LO = [0.5, 2, 7, 27, 100]
"""
COUNTS = {"c": 5}
OUTPUTS = {"inv": ["Y"], "buf": ["X"], "tie": ["HI", "LO"], "tap": []}


def grid_file(tmp_path, text):
    path = tmp_path / "lib" / "grid.toml"
    path.parent.mkdir(exist_ok=True)
    path.write_text(text)
    return path


@pytest.mark.parametrize("count, slews", [(5, "[1, 2, 3, 4, 5]"), (6, "[1, 2, 3, 4, 5, 6]")])
def test_grid_of_its_own_count_is_read(tmp_path, count, slews):
    text = GOOD_GRID.replace("[1, 2, 3, 4, 5]", slews)
    grid = setup.grids(grid_file(tmp_path, text), {"c": count}, OUTPUTS)["c"]
    assert len(grid.slews_ns) == count
    assert all(len(grid.loads(cell, output)) == setup.LOADS for cell, names in OUTPUTS.items() for output in names)


def test_each_output_reads_its_own_load_index(tmp_path):
    grid = setup.grids(grid_file(tmp_path, GOOD_GRID), COUNTS, OUTPUTS)["c"]
    assert grid.loads("inv", "Y") == [0.5, 2, 5, 12, 30]
    assert grid.loads("buf", "X") == [0.5, 2, 8, 30, 120]
    assert grid.loads("tie", "LO") == [0.5, 2, 7, 27, 100]
    with pytest.raises(setup.SetupError, match="lib/grid.toml: no load index for buf Y"):
        grid.loads("buf", "Y")


@pytest.mark.parametrize("count, line, words", [
    (5, "slews_ns = [1, 2, 3, 4, 5, 6]", "must hold 5"),
    (5, "slews_ns = [1, 2, 3, 4]", "must hold 5"),
    (6, "slews_ns = [1, 2, 3, 4, 5]", "must hold 6"),
    (6, "slews_ns = [1, 2, 3, 4, 5, 6, 7]", "must hold 6"),
    (5, "slews_ns = [1, 2, 3, 3, 5]", "must rise"),
    (6, "slews_ns = [1, 2, 3, 4, 6, 5]", "must rise"),
    (5, "slews_ns = [0, 2, 3, 4, 5]", "positive"),
])
def test_grid_just_past_its_limits_is_refused(tmp_path, count, line, words):
    text = GOOD_GRID.replace("slews_ns = [1, 2, 3, 4, 5]", line)
    with pytest.raises(setup.SetupError, match=f"lib/grid.toml: .*{words}"):
        setup.grids(grid_file(tmp_path, text), {"c": count}, OUTPUTS)


@pytest.mark.parametrize("line, words", [
    ("buf.X = [0.5, 2, 8, 30]", r"loads_ff.buf.X must hold 5"),
    ("buf.X = [0.5, 2, 8, 30, 120, 200]", r"loads_ff.buf.X must hold 5"),
    ("buf.X = 120", r"loads_ff.buf.X must hold 5"),
    ("buf.X = [0.5, 2, 8, 8, 120]", r"loads_ff.buf.X must rise"),
    ("buf.X = [0.5, 2, 30, 8, 120]", r"loads_ff.buf.X must rise"),
    ("buf.X = [0.5, 2, 8, 30, '120']", r"loads_ff.buf.X must be positive numbers"),
    ("buf.X = [0.5, 2, 8, 30, true]", r"loads_ff.buf.X must be positive numbers"),
    ("buf.X = [-0.5, 2, 8, 30, 120]", r"loads_ff.buf.X must be positive numbers"),
    ("buf.X = [0.6, 2, 8, 30, 120]", r"loads_ff.buf.X must start at 0.5 fF"),
    ("buf.X = [0.4, 2, 8, 30, 120]", r"loads_ff.buf.X must start at 0.5 fF"),
    ("buf = 3", r"loads_ff.buf is not a table of outputs"),
])
def test_garbled_load_index_is_refused(tmp_path, line, words):
    text = GOOD_GRID.replace("buf.X = [0.5, 2, 8, 30, 120]", line)
    with pytest.raises(setup.SetupError, match=f"lib/grid.toml: {words}"):
        setup.grids(grid_file(tmp_path, text), COUNTS, OUTPUTS)


@pytest.mark.parametrize("removed, words", [
    ("tie.LO = [0.5, 2, 7, 27, 100]\n", r"no load index for tie LO \(loads_ff.tie.LO\)"),
    ("buf.X = [0.5, 2, 8, 30, 120]\n", r"no load index for buf X \(loads_ff.buf.X\)"),
])
def test_missing_output_is_refused(tmp_path, removed, words):
    with pytest.raises(setup.SetupError, match=f"lib/grid.toml: {words}"):
        setup.grids(grid_file(tmp_path, GOOD_GRID.replace(removed, "")), COUNTS, OUTPUTS)


def test_grid_without_load_indexes_is_refused(tmp_path):
    text = GOOD_GRID.split("[loads_ff]")[0]
    with pytest.raises(setup.SetupError, match=r"lib/grid.toml: no \[loads_ff\] table"):
        setup.grids(grid_file(tmp_path, text), COUNTS, OUTPUTS)
    # the first grid's one load index for all outputs, in each corner, is refused with its place named
    text = text.replace("slews_ns = [1, 2, 3, 4, 5]", "slews_ns = [1, 2, 3, 4, 5]\nloads_ff = [0.5, 2, 5, 12, 30]")
    with pytest.raises(setup.SetupError, match=r"lib/grid.toml: c holds loads_ff; .* per output in \[loads_ff\]"):
        setup.grids(grid_file(tmp_path, text + GOOD_GRID[GOOD_GRID.index("[loads_ff]"):]), COUNTS, OUTPUTS)


@pytest.mark.parametrize("line, words", [
    ("nand.Y = [0.5, 2, 5, 12, 30]", r"loads_ff.nand: no library cell nand"),
    ("buf.Y = [0.5, 2, 5, 12, 30]", r"loads_ff.buf.Y: buf has no output Y"),
    ("tap.Y = [0.5, 2, 5, 12, 30]", r"loads_ff.tap.Y: tap has no output Y"),
])
def test_index_of_an_unknown_cell_or_output_is_refused(tmp_path, line, words):
    with pytest.raises(setup.SetupError, match=f"lib/grid.toml: {words}"):
        setup.grids(grid_file(tmp_path, GOOD_GRID + line + "\n"), COUNTS, OUTPUTS)


def test_grid_without_a_count_is_refused(tmp_path):
    with pytest.raises(setup.SetupError, match="lib/grid.toml: no slew count is set for c"):
        setup.grids(grid_file(tmp_path, GOOD_GRID), {"d": 5}, OUTPUTS)


def test_garbled_grid_names_its_file(tmp_path):
    with pytest.raises(setup.SetupError, match="lib/grid.toml"):
        setup.grids(grid_file(tmp_path, "[c\nslews_ns = "), COUNTS, OUTPUTS)
    with pytest.raises(setup.SetupError, match="lib/grid.toml"):
        setup.grids(grid_file(tmp_path, GOOD_GRID.replace("buf.X = [0.5, 2, 8, 30, 120]", "buf.X = [0.5, 2")),
                    COUNTS, OUTPUTS)
    with pytest.raises(setup.SetupError, match="lib/grid.toml: c is not a table"):
        setup.grids(grid_file(tmp_path, "c = 1\n" + GOOD_GRID.split("\n\n")[1]), COUNTS, OUTPUTS)


@pytest.mark.parametrize("count, last", [(5, 4), (6, 5)])
def test_search_and_constraint_points_sit_on_the_grid_ends(count, last):
    grid = setup.Grid([float(k + 1) for k in range(count)], {"inv": {"Y": [0.5, 1, 2, 4, 8]}})
    assert grid.search_points() == [setup.CENTRE, (0, 0), (0, 4), (last, 0), (last, 4)]
    assert grid.constraint_slews() == (0, last)


def test_committed_grids_keep_their_centre():
    # the Verilog delays are the centre entries, so an added slew must leave the centre slew in place
    grids = setup.grids()
    assert {name: len(grid.slews_ns) for name, grid in grids.items()} == setup.SLEWS
    assert [grids[name].slews_ns[setup.CENTRE[0]] for name in ("tt_027C_0v30", "ss_027C_0v30", "tt_027C_0v50")] \
        == [5000, 20000, 280]


def test_library_outputs_come_from_the_verilog_models():
    outputs = setup.library_outputs()
    assert outputs["nb_tie_1"] == ["HI", "LO"] and outputs["nb_fa_zbb_6"] == ["COUT", "SUM"]
    assert outputs["nb_tap_1"] == [] and outputs["nb_buf_8"] == ["X"]


def test_missing_history_is_refused(tmp_path):
    config = tmp_path / "signoff" / "x.toml"
    config.parent.mkdir()
    config.write_text("[library]\ncells = ['a']\n")
    with pytest.raises(setup.SetupError, match="step_ns"):
        setup.history_ns(config)


def candidate(side):
    return Candidate("A", 0, (("B", side),), "Y", True)


@pytest.mark.parametrize("first, second, picked", [(2.0, 1.0, 0), (1.0, 2.0, 1)])
def test_slowest_side_state_in_both_orders(first, second, picked):
    options = [candidate(0), candidate(1)]
    chosen = slowest({options[0]: first, options[1]: second})
    assert chosen[("A", "Y", "rise")] is options[picked]


def jobs():
    return [Job("j1", measures=[("delay", "x"), ("slew", "x")])]


def test_results_are_read():
    assert parse("@@ j1 delay 1.5E-06\n@@ j1 slew 2e-6\n", jobs()) == {"j1": {"delay": 1.5e-6, "slew": 2e-6}}


@pytest.mark.parametrize("text, words", [
    ("@@ j1 delay 1.5E-06\n", "missing"),
    ("@@ j1 delay\n@@ j1 slew 2e-6\n", "no value for delay"),
    ("@@ j1 delay 1.5E-06\n@@ j1 slew 2e-6x\n", "not a number"),
    ("@@ j1 delay nan\n@@ j1 slew 2e-6\n", "nan"),
    ("", "missing"),
])
def test_missing_or_garbled_output_fails(text, words):
    with pytest.raises(SpiceError, match=words):
        parse(text, jobs())


def test_state_names_survive_pins_with_digits():
    from nudgebody.characterise.liberty import _states, _when
    from nudgebody.characterise.run import _state_name
    state = {"A1": 1, "A2": 0, "B1": 1}
    assert _states(_state_name(state)) == (("A1", 1), ("A2", 0), ("B1", 1))
    assert _when(_states(_state_name(state))) == "A1&!A2&B1"


# OPERATING-POINT GUARD
def op_text(lines, name="j1"):
    return "\n".join([f"@@op {name}", "ngspice 3 -> print all", *lines, "@@opend"])


@pytest.mark.parametrize("value", ["-4.99e-02", "3.4990e-01", "1.5e-01"])
def test_operating_point_inside_the_margin_passes(value):
    check_operating_point(op_text([f"x1.vb = {value}", "vdd#branch = -5.0e+00"]), "j1", 0.3)


@pytest.mark.parametrize("node, value", [("x1.vb", "-5.01e-02"), ("x1.vb", "3.501e-01"),
                                         ("m.x1.msky130_fd_pr__nfet_01v8_lvt#body", "6.4e-01")])
def test_operating_point_just_past_the_margin_fails(node, value):
    with pytest.raises(SpiceError, match=f"{re.escape(node)} at .* outside the rails"):
        check_operating_point(op_text(["a = 1.0e-01", f"{node} = {value}"]), "j1", 0.3)


@pytest.mark.parametrize("text, words", [
    ("", "no operating point"),
    (op_text(["a = 1.0e-01"], name="j2"), "no operating point"),
    (op_text(["a = 1.0e-01", "b = nan"]), "outside the rails|is 'nan'"),
    (op_text(["a = 1.0e-01", "b 0.1"]), "cannot read"),
    (op_text(["a = 0.1x"]), "is '0.1x'"),
    (op_text([]), "lists no node"),
])
def test_missing_or_garbled_operating_point_fails(text, words):
    with pytest.raises(SpiceError, match=words):
        check_operating_point(text, "j1", 0.3)


# SIDE STATES OF THE DELAY AND TRANSITION TABLES
@pytest.mark.parametrize("first, second", [((2.0, 1.0), (1.0, 3.0)), ((1.0, 3.0), (2.0, 1.0))])
def test_delay_and_slew_take_their_own_slowest_side_state(first, second):
    options = [candidate(0), candidate(1)]
    runs = {option: {f"g00_{option.name}": {"delay_y": delay, "slew_y": slew}}
            for option, (delay, slew) in zip(options, (first, second))}
    by_delay, by_slew = pick_point(runs, "g00", "y")
    assert by_delay is options[0 if first[0] > second[0] else 1]
    assert by_slew is options[0 if first[1] > second[1] else 1]
    assert by_delay is not by_slew


# FUNCTIONS

def _verilog(tmp_path, body):
    path = tmp_path / "cell.v"
    path.write_text(f"module cell (output HI, output LO);\n{body}\nendmodule\n")
    return path


def test_constant_outputs_of_a_tie():
    trees = cells._functions("cells/nb_tie_1/nb_tie_1.v")
    assert trees == {"HI": 1, "LO": 0}
    assert {o: cells._liberty(t) for o, t in trees.items()} == {"HI": "1", "LO": "0"}
    assert cells._value(trees["HI"], {}) == 1


@pytest.mark.parametrize("body, words", [("    assign HI = 1'b2;", "cannot read"),
                                         ("    assign HI = 2'b11;", "cannot read"),
                                         ("    assign HI = (1'b1;", "unbalanced")])
def test_garbled_constant_names_its_file(tmp_path, body, words):
    path = _verilog(tmp_path, body)
    with pytest.raises(cells.CellError, match=re.escape(f"{path}: HI") + ".*" + words):
        cells._functions(path)


def test_a_deck_that_does_not_parse_fails(tmp_path):
    # 0.063 um is under every bin of the kit's PMOS, so the circuit has no model and is not parsed
    deck = "vdd vdd 0 {vdd}\nxp out 0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.063 l=0.15\n"
    corner = next(c for c in setup.corners() if c.name == "tt_027C_0v30")
    with Session(tmp_path / "bad", corner, deck, setup.spice_options()) as session:
        with pytest.raises(SpiceError, match="circuit not parsed"):
            session.run([Job("op", analysis="op", measures=[("v", "let v(out)")])])


# SESSIONS A PIN

def _netlist_cell(tmp_path, devices):
    path = tmp_path / "big.spice"
    lines = [".subckt big A B Y VPWR VGND"]
    lines += [f"X{k} Y A VGND VGND sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15" for k in range(devices)]
    path.write_text("\n".join(lines + [".ends"]) + "\n")
    return cells.Cell("big", ["A", "B", "Y", "VPWR", "VGND"], ["A", "B"], ["Y"], netlist=path)


@pytest.mark.parametrize("devices, split", [(100, False), (101, True)])
def test_large_cells_run_a_session_a_pin(tmp_path, devices, split):
    assert characterise_main._split(_netlist_cell(tmp_path, devices)) == split


def test_sessions_of_one_cell_are_merged():
    part_a = {"cells": {"c": {"leakage_w": {"A=0": 1.0}, "search": {"22": {"Ar_B0_Y": [1, 2]}},
                              "arcs": {"A/Y/rise": {"delay_ns": [[1]]}}, "capacitance": {"A": {"rise_ff": 1}},
                              "sense": {"A/Y": "negative_unate"}}},
              "transients": 3, "seconds": 1.0}
    part_b = {"cells": {"c": {"leakage_w": {"A=0": 1.0}, "search": {"22": {"Br_A0_Y": [3, 4]}},
                              "arcs": {"B/Y/rise": {"delay_ns": [[2]]}}, "capacitance": {"B": {"rise_ff": 2}},
                              "sense": {"A/Y": "negative_unate"}}},
              "transients": 4, "seconds": 2.0}
    whole = characterise_main._gather([part_a, part_b])
    cell = whole["cells"]["c"]
    assert set(cell["search"]["22"]) == {"Ar_B0_Y", "Br_A0_Y"}
    assert set(cell["arcs"]) == {"A/Y/rise", "B/Y/rise"} and set(cell["capacitance"]) == {"A", "B"}
    assert whole["transients"] == 7 and whole["seconds"] == 3.0


# STIMULUS OF EVERY JOB
class RecordingSession:
    """Stands in for the ngspice session: keeps every job and gives each measure a small positive value."""
    jobs = []

    def __init__(self, folder, corner, netlist, options):
        self.transients = 0

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        return False

    def run(self, jobs):
        RecordingSession.jobs += jobs
        return {job.name: {key: 1e-9 for key, _ in job.measures} for job in jobs}


def _edge_points(job):
    """The most points of any input's PWL in the job: 54 with the opposite edge, 52 from a settled state."""
    counts = [len(re.search(r"\[ (.*) \]", line).group(1).split()) // 2 for line in job.alters if "[pwl]" in line]
    return max(counts)


@pytest.mark.parametrize("settled, points", [(False, 54), (True, 52)])
def test_every_transient_keeps_its_history(monkeypatch, tmp_path, settled, points):
    """After H every transient of a combinational cell, pin capacitances included, makes the opposite
    edge before the measured one; a settled run makes none."""
    from nudgebody.characterise import run
    monkeypatch.setattr(run, "Session", RecordingSession)
    RecordingSession.jobs = []
    corner = setup.corners()[0]
    run.characterise(setup.ROOT, corner, setup.grids()[corner.name], setup.history_ns(), tmp_path, ["nb_nand2_1"],
                     "gmin=1e-18", settled=settled)
    transients = [job for job in RecordingSession.jobs if job.analysis.startswith("tran")]
    assert transients and {_edge_points(job) for job in transients} == {points}
    assert any(job.name.startswith("cap_") for job in transients) != settled
