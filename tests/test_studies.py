import re
from pathlib import Path

import pytest

from nudgebody.characterise import setup
from nudgebody.spice.session import Corner, Job, Session
from nudgebody.studies import fo4, history, well_junctions

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
BUILT = (ROOT / "build/extracted/nb_fa_glbb_1.spice").exists() and (ROOT / "build/gds/nb_fa_glbb_1.gds").exists()
needs_build = pytest.mark.skipif(not BUILT, reason="needs make")


def test_body_capacitance_is_summed_per_rail():
    caps = well_junctions.extracted_to_rails(CASES / "body_caps.spice")
    assert caps["vb_x"] == pytest.approx([2.0, 0.2])


def test_garbled_capacitor_fails(tmp_path):
    path = tmp_path / "bad.spice"
    path.write_text("Cw0 vb_x VPWR 1.5fF\n")
    with pytest.raises(ValueError):
        well_junctions.extracted_to_rails(path)


def test_missing_layout_names_its_file(tmp_path):
    with pytest.raises(Exception, match="missing.gds"):
        well_junctions.wells(tmp_path / "missing.gds")


@needs_build
def test_drawn_wells_are_found():
    found = well_junctions.wells(ROOT / "build/gds/nb_fa_glbb_1.gds")
    assert set(found) == set(well_junctions.ISLANDS)
    assert all(area > 0 and perim > 0 and w > 0 and p > 0 for area, perim, w, p in found.values())
    assert found["vb_sum"][0] > found["vb_cout"][0]


SETTLED = """.include "{netlist}"
vdd vdd 0 {{vdd}}
va a 0 pwl(0 0 10u 0 {{10u + 3.33333u}} {{vdd}})
x1 a 0 0 cout sum vdd 0 nb_fa_glbb_1
cl sum 0 5f
co cout 0 0.5f
"""


@needs_build
def test_long_history_meets_a_settled_start(tmp_path):
    corner = Corner("tt_027C_0v30", "tt", 0.3, 27)
    options = setup.spice_options()
    _, points = history.curve(ROOT, corner, tmp_path / "curve", "nb_fa_glbb_1", "A", "SUM", 0,
                              {"B": 0, "CIN": 0}, 2000, 5.0, histories_us=[5000], options=options)
    job = Job("settled", analysis="tran 0.1u 200u 0 2u", measures=[
        ("delay", "tran {key} trig v(a) val=0.15 rise=1 targ v(sum) val=0.15 rise=1")])
    netlist = SETTLED.format(netlist=ROOT / "build/extracted/nb_fa_glbb_1.spice")
    with Session(tmp_path / "settled", corner, netlist, options) as session:
        settled = session.run([job])["settled"]["delay"] * 1e9
    assert points[0][1] == pytest.approx(settled, rel=0.03)


def _tables(lib, cell):
    text = Path(lib).read_text()
    body = re.search(rf"cell \({cell}\) \{{(.*?)\n  \}}", text, re.S).group(1)
    found = {kind: [[float(v) for v in row.split(",")] for row in re.findall(r'"([^"]*)"', values)]
             for kind, values in re.findall(r"(cell_rise|cell_fall|rise_transition|fall_transition) \(\w+\) "
                                            r"\{\s*values \((.*?)\);", body, re.S)}
    cap = float(re.search(r"pin \(A\) \{\s*direction : input;\s*capacitance : ([0-9.eE+-]+);", body).group(1))
    slews = [float(v) for v in re.search(r'index_1 \("([^"]*)"\)', text).group(1).split(",")]
    loads = [float(v) for v in re.search(r'index_2 \("([^"]*)"\)', text).group(1).split(",")]
    return found, cap, slews, loads


def _lookup(table, slews, loads, slew, load):
    def span(axis, value):
        i = max(0, min(len(axis) - 2, sum(v <= value for v in axis) - 1))
        return i, (value - axis[i]) / (axis[i + 1] - axis[i])
    i, u = span(slews, slew)
    j, v = span(loads, load)
    return ((1 - u) * (1 - v) * table[i][j] + u * (1 - v) * table[i + 1][j]
            + (1 - u) * v * table[i][j + 1] + u * v * table[i + 1][j + 1])


@needs_build
def test_fo4_against_the_liberty_tables(tmp_path):
    corner = Corner("tt_027C_0v50", "tt", 0.5, 27)
    measured = fo4.measure(ROOT, corner, tmp_path, 100)
    tables, cap, slews, loads = _tables(ROOT / "lib/nudgebody__tt_027C_0v50.lib", "nb_inv_1")
    ramp_slew = 100 * 0.6
    # stage a rises on a falling input with one inverter of load, then drives four
    slew_a = _lookup(tables["rise_transition"], slews, loads, ramp_slew, cap)
    estimate = _lookup(tables["cell_fall"], slews, loads, slew_a, 4 * cap)
    assert measured["fall_ns"] == pytest.approx(estimate, rel=0.25)
