import re
import shutil

import pytest

from nudgebody import timing
from nudgebody.timing import Check, Report, TimingError

ROOT = timing.ROOT
CORNER = "tt_027C_0v30"
SLEWS = [750, 2000, 5000, 12500, 32000]
LOADS = {"nb_inv_1.Y": [0.5, 4, 12, 27, 60], "nb_buf_8.X": [0.5, 7, 22, 55, 120]}


@pytest.fixture
def routed():
    missing = [path for path in (timing.netlist_path(), timing.spef_path()) if not path.is_file()]
    if missing:
        pytest.fail(f"{missing[0]}: missing, run make block first")


@pytest.fixture
def results(tmp_path, routed):
    """A copy of the routed netlist and SPEF."""
    folder = tmp_path / "results"
    folder.mkdir()
    shutil.copy(timing.netlist_path(), folder)
    shutil.copy(timing.spef_path(), folder)
    return folder


def run(results, tmp_path, corner=CORNER):
    return timing.run_sta(corner, timing.period_ns(corner), results=results, work=tmp_path / "work")


# GRID TEST
def slew_report(latest, earliest, driver="nb_inv_1"):
    return Report(CORNER, 1, 1, slews=[("u1/A", "nb_inv_1", "A", driver, latest, earliest)])


def load_report(load, pin="u1/Y", cell="nb_inv_1", port="Y"):
    return Report(CORNER, 1, 1, loads=[(pin, cell, port, load)])


@pytest.mark.parametrize("latest, earliest, what", [
    ([32000.5, 100], [800, 800], "slew over the index"),
    ([100, 32000.5], [800, 800], "slew over the index"),
    ([1000, 1000], [749.5, 900], "slew under the index"),
    ([1000, 1000], [900, 749.5], "slew under the index"),
])
def test_slew_just_outside_fails(latest, earliest, what):
    misses = timing.grid_misses(slew_report(latest, earliest), SLEWS, LOADS)
    assert [miss[1] for miss in misses] == [what]


@pytest.mark.parametrize("latest, earliest", [([31999.5, 100], [750.5, 760]), ([100, 31999.5], [760, 750.5])])
def test_slew_just_inside_passes(latest, earliest):
    assert timing.grid_misses(slew_report(latest, earliest), SLEWS, LOADS) == []


@pytest.mark.parametrize("latest, earliest", [([31000, 33000], [800, 760]), ([33000, 31000], [760, 800])])
def test_slew_worst_edge_is_reported(latest, earliest):
    misses = timing.grid_misses(slew_report(latest, earliest), SLEWS, LOADS)
    assert misses == [("u1/A", "slew over the index", 33000, 32000)]


def test_tie_held_pin_is_not_judged():
    assert timing.grid_misses(slew_report([0, 0], [0, 0], driver="nb_tie_1"), SLEWS, LOADS) == []


def test_load_just_over_fails():
    assert timing.grid_misses(load_report(60.05), SLEWS, LOADS) == [("u1/Y", "load over the index", 60.05, 60)]


def test_load_just_under_passes():
    assert timing.grid_misses(load_report(59.95), SLEWS, LOADS) == []


def test_port_load_uses_its_driver():
    assert timing.grid_misses(load_report(120.5, pin="x[0]", cell="nb_buf_8", port="X"), SLEWS, LOADS)
    assert not timing.grid_misses(load_report(119.5, pin="x[0]", cell="nb_buf_8", port="X"), SLEWS, LOADS)


def test_output_without_index_fails():
    with pytest.raises(TimingError, match="grid.toml: no load index for nb_nand2_1.Y"):
        timing.grid_misses(load_report(5, cell="nb_nand2_1"), SLEWS, LOADS)


def test_committed_grid_is_read():
    slews, loads = timing.read_grid()
    assert slews[CORNER] == SLEWS
    assert loads["nb_buf_8.X"] == LOADS["nb_buf_8.X"]


def test_garbled_grid_fails(tmp_path):
    grid = tmp_path / "grid.toml"
    grid.write_text("[tt_027C_0v30\nslews_ns = [1]\n")
    with pytest.raises(TimingError, match="grid.toml: cannot read"):
        timing.read_grid(grid)


# SLACKS
def check(kind, slack, end, start="s", start_gate="-", end_gate="-"):
    return Check(kind, slack, start, end, start_gate, end_gate)


def report_of(checks, borrows=None, gates=None, operands=None):
    return Report(CORNER, 256320, 1, checks=checks, borrows=borrows or {}, gates=gates or {"w1/D": (10, 15), "w2/D": (10, 12)},
                  operands=operands or {bit: 1000.0 + bit for bit in range(timing.OPERAND_BITS)})


RACES = [check("hold", 30, "w1/D", "m1/Q", "nb_inv_4", "nb_buf_8"), check("setup", 500, "o1")]


@pytest.mark.parametrize("first, last, least", [(-0.5, 20.0, (0, -0.5)), (20.0, -0.5, (15, -0.5))])
def test_least_operand_slack_in_both_orders(first, last, least):
    operands = {**{bit: 100.0 for bit in range(timing.OPERAND_BITS)}, 0: first, 15: last}
    summary = timing.summarise(report_of(RACES, operands=operands), "report")
    assert summary.operand == least
    assert not timing.hold_met(summary)


def test_operand_slack_just_over_zero_meets_hold():
    operands = {bit: 0.1 for bit in range(timing.OPERAND_BITS)}
    assert timing.hold_met(timing.summarise(report_of(RACES, operands=operands), "report"))


def test_missing_operand_bit_fails():
    operands = {bit: 100.0 for bit in range(timing.OPERAND_BITS - 1)}
    with pytest.raises(TimingError, match="no operand hold path for every bit"):
        timing.summarise(report_of(RACES, operands=operands), "report")


@pytest.mark.parametrize("order", [1, -1])
def test_least_slacks_in_both_orders(order):
    races = [check("hold", 30, "w1/D", "m1/Q", "nb_inv_4", "nb_buf_8"), check("hold", 20, "w2/D", "m2/Q", "nb_inv_4", "nb_buf_8")]
    setups = [check("setup", 500, "o1"), check("setup", 400, "o2")]
    holds = [check("hold", 10, "m1/D", "x", "-", "nb_inv_4"), check("hold", 12, "m2/D", "x", "-", "nb_inv_4")]
    summary = timing.summarise(report_of((races + setups + holds)[::order]), "report")
    assert (summary.race.end, summary.setup.end, summary.hold.end) == ("w2/D", "o2", "m1/D")
    assert summary.overlap == 2


def test_hold_from_an_input_is_no_race():
    checks = [check("setup", 1, "o1"), check("hold", 5, "w1/D", "x[0]", "-", "nb_buf_8")]
    with pytest.raises(TimingError, match="no hold check from the master row"):
        timing.summarise(report_of(checks), "report")


@pytest.mark.parametrize("slack, borrow, margin", [
    (0.0, (100.0, 30.0), 70.0),       # borrows and has 70 left
    (15.0, (100.0, 0.0), 115.0),      # arrives before the latch opens
    (-5.0, (100.0, 100.0), -5.0),     # borrows past the closing edge
])
def test_closing_margin(slack, borrow, margin):
    assert timing.closing_margin(check("setup", slack, "m/D"), {"m/D": borrow}) == margin


def test_negative_margin_fails_setup():
    races = [check("hold", 30, "w1/D", "m1/Q", "nb_inv_4", "nb_buf_8")]
    checks = races + [check("setup", 0.0, "m/D"), check("setup", 50, "o")]
    summary = timing.summarise(report_of(checks, borrows={"m/D": (100.0, 100.5)}), "report")
    assert summary.closing == ("m/D", -0.5)
    assert not timing.setup_met(summary)


# REPORT PARSING
REPORT = """corner tt_027C_0v30 256320 1
check setup 10.5 a/Q b/D nb_buf_8 nb_inv_4
borrow b/D 100 0
operand 3 -12.5
load u1/Y nb_inv_1 Y 4.5
end
"""


def test_report_parses(tmp_path):
    path = tmp_path / "report.txt"
    path.write_text(REPORT)
    report = timing.parse_report(path)
    assert report.checks[0].slack == 10.5 and report.borrows["b/D"] == (100, 0) and report.loads[0][3] == 4.5
    assert report.operands == {3: -12.5}


@pytest.mark.parametrize("text, message", [
    (REPORT.replace("10.5", "ten"), r"report.txt:2: 'ten' is not a number"),
    (REPORT.replace("load u1/Y", "lode u1/Y"), r"report.txt:5: cannot parse"),
    (REPORT.replace("operand 3 -12.5", "operand 3 none"), r"report.txt:4: no hold path from x\[3\]"),
    (REPORT.replace("operand 3 -12.5", "operand 3"), r"report.txt:4: cannot parse"),
    (REPORT.replace("borrow b/D 100 0", "borrow b/D unread unread"), r"report.txt:3: OpenSTA gave no time borrowing"),
    (REPORT.replace("end\n", ""), r"report.txt: report ends without its end line"),
    ("", r"report.txt:1: no corner line"),
])
def test_garbled_report_fails(tmp_path, text, message):
    path = tmp_path / "report.txt"
    path.write_text(text)
    with pytest.raises(TimingError, match=message):
        timing.parse_report(path)


# INPUTS
def test_missing_spef_fails(results, tmp_path):
    (results / "6_final.spef").unlink()
    with pytest.raises(TimingError, match=r"6_final.spef: SPEF is missing"):
        run(results, tmp_path)


def test_headless_spef_fails(results, tmp_path):
    spef = results / "6_final.spef"
    spef.write_text(spef.read_text().replace("*SPEF", "*SPAF", 1))
    with pytest.raises(TimingError, match=r"6_final.spef: not a SPEF file"):
        run(results, tmp_path)


def test_cut_spef_fails(results, tmp_path):
    spef = results / "6_final.spef"
    text = spef.read_text()
    spef.write_text(text[:text.index("*D_NET", len(text) // 2)])
    with pytest.raises(TimingError, match=r"6_final.spef: "):
        run(results, tmp_path)
    assert not (tmp_path / "work" / CORNER / "report.txt").exists()


def test_garbled_spef_fails(results, tmp_path):
    spef = results / "6_final.spef"
    text = spef.read_text()
    middle = text.index("*CAP", len(text) // 2)
    spef.write_text(text[:middle] + "*CAP\n1 ~~~ ((( 2\n" + text[middle:])
    with pytest.raises(TimingError, match=r"6_final.spef: "):
        run(results, tmp_path)


def test_missing_netlist_fails(results, tmp_path):
    (results / "6_final.v").unlink()
    with pytest.raises(TimingError, match=r"6_final.v: routed netlist is missing"):
        run(results, tmp_path)


def test_missing_liberty_fails(results, tmp_path):
    with pytest.raises(TimingError, match=r"nudgebody__nokit.lib: Liberty of nokit is missing"):
        timing.run_sta("nokit", 1000, results=results, work=tmp_path / "work")


@pytest.mark.parametrize("name", [f"nudgebody__{CORNER}.lib", f"nudgebody__{CORNER}_settled.lib"])
def test_garbled_liberty_fails(results, tmp_path, name):
    (tmp_path / "lib").mkdir()
    for library in (timing.liberty_path(CORNER), timing.settled_path(CORNER)):
        shutil.copy(library, tmp_path / "lib")
    lib = tmp_path / "lib" / name
    text = lib.read_text()
    lib.write_text(text[:len(text) // 2])
    with pytest.raises(TimingError, match=rf"{name}: OpenSTA cannot read it"):
        timing.run_sta(CORNER, 1000, results=results, work=tmp_path / "work", root=tmp_path)


def test_missing_settled_liberty_fails(results, tmp_path):
    (tmp_path / "lib").mkdir()
    shutil.copy(timing.liberty_path(CORNER), tmp_path / "lib")
    with pytest.raises(TimingError, match=rf"nudgebody__{CORNER}_settled.lib: Liberty of {CORNER} is missing"):
        timing.run_sta(CORNER, 1000, results=results, work=tmp_path / "work", root=tmp_path)


def test_settled_liberty_of_another_corner_fails(results, tmp_path):
    (tmp_path / "lib").mkdir()
    shutil.copy(timing.liberty_path(CORNER), tmp_path / "lib")
    shutil.copy(timing.settled_path("tt_027C_0v50"), timing.settled_path(CORNER, tmp_path))
    with pytest.raises(TimingError, match=rf"no library nudgebody__{CORNER}_settled"):
        timing.run_sta(CORNER, 1000, results=results, work=tmp_path / "work", root=tmp_path)


# CONSTRAINTS
def test_periods_are_80_fo4_of_the_characterisation_note():
    text = (ROOT / "doc" / "characterisation.md").read_text()
    section = text[text.index("## FO4"):text.index("## Simulator options")]
    for corner in timing.CORNERS:
        fo4_us = float(re.search(rf"^\| {corner} \| [^|]+\| [^|]+\| ([0-9.]+) \|", section, re.M).group(1))
        assert timing.FO4_NS[corner] == pytest.approx(fo4_us * 1000, rel=1e-3)
        assert timing.period_ns(corner) == 80 * timing.FO4_NS[corner]


def test_sdc_names_the_derate():
    text = timing.sdc(256320, 1.25)
    assert "create_clock -name clk -period 256320 " in text
    assert "set glbb_derate 1.25" in text
    assert "set_timing_derate -late -cell_delay $glbb_derate [get_lib_cells {*/nb_fa_glbb_1 */nb_aoi22_glbb_1}]" in text


# HAND CHECKS ON THE ROUTED BLOCK
def braced(text, opening):
    """The text inside the braces that follow OPENING."""
    start = text.index("{", text.index(opening)) + 1
    depth, position = 1, start
    while depth:
        depth += {"{": 1, "}": -1}.get(text[position], 0)
        position += 1
    return text[start:position - 1]


def numbers(text):
    return [float(value) for value in re.findall(r"-?[0-9.]+(?:e-?[0-9]+)?", text)]


def table(liberty, cell, pin, related, kind, timing_type=None):
    """Index 1, index 2 and values of one table of the Liberty text."""
    body = braced(braced(liberty, f"cell ({cell})"), f"pin ({pin})")
    for arc in re.split(r"timing \(\) \{", body)[1:]:
        if f'related_pin : "{related}"' not in arc or (timing_type and f"timing_type : {timing_type};" not in arc):
            continue
        found = re.search(rf"{kind} \((\w+)\) \{{\s*values \((.*?)\);", arc, re.S)
        template = braced(liberty, f"lu_table_template ({found.group(1)})")
        first = numbers(re.search(r"index_1 \(\"(.*?)\"\)", template).group(1))
        second = numbers(re.search(r"index_2 \(\"(.*?)\"\)", template).group(1))
        values = numbers(found.group(2).replace("\\", " "))
        return first, second, [values[row * len(second):(row + 1) * len(second)] for row in range(len(first))]
    raise AssertionError(f"no {kind} of {cell}/{pin} from {related}")


def look_up(found, x, y):
    """Bilinear, extrapolating from the edge cells as a timer does."""
    first, second, values = found

    def bracket(index, value):
        low = max(0, min(len(index) - 2, sum(point <= value for point in index) - 1))
        return low, (value - index[low]) / (index[low + 1] - index[low])

    i, u = bracket(first, x)
    j, v = bracket(second, y)
    return ((1 - u) * (1 - v) * values[i][j] + u * (1 - v) * values[i + 1][j]
            + (1 - u) * v * values[i][j + 1] + u * v * values[i + 1][j + 1])


@pytest.fixture(scope="module")
def block_report(tmp_path_factory):
    missing = [path for path in (timing.netlist_path(), timing.spef_path()) if not path.is_file()]
    if missing:
        pytest.fail(f"{missing[0]}: missing, run make block first")
    work = tmp_path_factory.mktemp("timing")
    report = timing.run_sta(CORNER, timing.period_ns(CORNER), work=work)
    return report, timing.summarise(report, work / CORNER / "report.txt")


def test_race_slack_by_hand(block_report):
    report, summary = block_report
    liberty = (ROOT / "lib" / f"nudgebody__{CORNER}.lib").read_text()
    slews = {pin: (latest, earliest) for pin, cell, port, driver, latest, earliest in report.slews}
    loads = {pin: load for pin, cell, port, load in report.loads}
    master = summary.race.start.rsplit("/", 1)[0]
    word = summary.race.end.rsplit("/", 1)[0]
    port = re.match(r"words\[(\d+)\]", word).group(1)
    gate, driver = f"write_port[{port}].clock_gate", f"write_port[{port}].clock_driver"
    assert (master, summary.race.start) == (master, f"{master}/Q")

    # clk falls: nb_inv_4 output rises and opens the master, whose Q rises on the worst race
    inverter = look_up(table(liberty, "nb_inv_4", "Y", "A", "cell_rise"), slews["master_clock/A"][0][1], loads["master_clock/Y"])
    opening = look_up(table(liberty, "nb_latch_1", "Q", "GATE", "cell_rise", "rising_edge"),
                      slews[f"{master}/GATE"][0][0], loads[f"{master}/Q"])
    clock_gate = look_up(table(liberty, "nb_icg_1", "GCLK", "CLK", "cell_fall"), slews[f"{gate}/CLK"][0][1], loads[f"{gate}/GCLK"])
    buffer = look_up(table(liberty, "nb_buf_8", "X", "A", "cell_fall"), slews[f"{driver}/A"][0][1], loads[f"{driver}/X"])
    hold = look_up(table(liberty, "nb_latch_1", "D", "GATE", "rise_constraint", "hold_falling"),
                   slews[f"{word}/GATE"][0][1], slews[f"{word}/D"][0][0])

    assert clock_gate + buffer - inverter == pytest.approx(summary.overlap, rel=0.02)
    assert inverter + opening - clock_gate - buffer - hold == pytest.approx(summary.race.slack, rel=0.02)


def test_load_by_hand(block_report):
    report, summary = block_report
    liberty = (ROOT / "lib" / f"nudgebody__{CORNER}.lib").read_text()
    spef = timing.spef_path().read_text()
    number = re.search(r"^(\*\d+) slices\\\[4\\\]\\\.pair_n\\\[0\\\]$", spef, re.M).group(1)
    wire_ff = float(re.search(rf"^\*D_NET {re.escape(number)} (\S+)", spef, re.M).group(1)) * 1000
    pin_ff = float(re.search(r"capacitance : ([0-9.]+);", braced(braced(liberty, "cell (nb_nand2_1)"), "pin (A)")).group(1))
    loads = {pin: load for pin, cell, port, load in report.loads}
    assert loads["slices[4].pairs[0].read_select_gate/Y"] == pytest.approx(wire_ff + pin_ff, rel=0.02)
