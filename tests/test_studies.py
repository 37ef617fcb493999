from pathlib import Path

import os
import re
import subprocess

import pytest

from nudgebody.characterise import setup
from nudgebody.junctions import JunctionError, record_path
from nudgebody.spice.session import Corner, Job, Session
from nudgebody.kit import kit_file
from nudgebody.studies import history, load_points, settled, slew_points, well_junctions

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
needs_build = pytest.mark.usefixtures("built")


def test_body_capacitance_is_summed_per_rail():
    caps = well_junctions.extracted_to_rails(CASES / "body_caps.spice")
    assert caps["vb_x"] == pytest.approx([2.0, 0.2])


def test_garbled_capacitor_fails(tmp_path):
    path = tmp_path / "bad.spice"
    path.write_text("Cw0 vb_x VPWR 1.5fF\n")
    with pytest.raises(ValueError):
        well_junctions.extracted_to_rails(path)


def test_missing_netlist_names_its_file(tmp_path):
    with pytest.raises(ValueError, match="missing.spice"):
        well_junctions.extracted_to_rails(tmp_path / "missing.spice")


def test_missing_layout_names_its_file(tmp_path):
    corner = Corner("tt_027C_0v30", "tt", 0.3, 27)
    with pytest.raises(JunctionError, match="missing.gds"):
        well_junctions.well_table(tmp_path / "missing.gds", tmp_path / "missing.wells.json",
                                  CASES / "body_caps.spice", corner)


@needs_build
def test_drawn_wells_are_found():
    corner = Corner("tt_027C_0v30", "tt", 0.3, 27)
    gds = ROOT / "build/gds/nb_fa_glbb_1.gds"
    rows = {row[0]: row[1:] for row in well_junctions.well_table(gds, record_path(gds),
                                                                 ROOT / "build/extracted/nb_fa_glbb_1.spice", corner)}
    assert set(rows) == {"vb_carry", "vb_sum", "vb_cout", "vb_sout"}
    assert all(entry.island_area > 0 and entry.well_perimeter > 0 and to_vpwr > 0 and hand > 0
               for entry, to_vpwr, _, hand in rows.values())
    assert rows["vb_sum"][0].island_area > rows["vb_cout"][0].island_area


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
    netlist = SETTLED.format(netlist=ROOT / "build/annotated/nb_fa_glbb_1.spice")
    with Session(tmp_path / "settled", corner, netlist, options) as session:
        settled = session.run([job])["settled"]["delay"] * 1e9
    assert points[0][1] == pytest.approx(settled, rel=0.03)


# SLEW POINTS
SLEWS, LOADS = [1.0, 2.0, 4.0], [1.0, 3.0]
VALUES = [[10.0, 30.0], [20.0, 60.0], [40.0, 100.0]]


def test_interpolation_meets_the_table_and_is_bilinear_between():
    assert slew_points.interpolate(SLEWS, LOADS, VALUES, 4.0, 3.0) == 100.0
    assert slew_points.interpolate(SLEWS, LOADS, VALUES, 1.0, 1.0) == 10.0
    # a quarter of the way from slew 2 to 4 and half way from load 1 to 3
    assert slew_points.interpolate(SLEWS, LOADS, VALUES, 2.5, 2.0) == pytest.approx(
        0.75 * 0.5 * 20 + 0.75 * 0.5 * 60 + 0.25 * 0.5 * 40 + 0.25 * 0.5 * 100)


@pytest.mark.parametrize("slew, load, words", [(0.999, 2.0, "outside the slew"), (4.001, 2.0, "outside the slew"),
                                               (2.0, 0.999, "outside the load"), (2.0, 3.001, "outside the load")])
def test_interpolation_just_off_the_table_fails(slew, load, words):
    with pytest.raises(slew_points.StudyError, match=words):
        slew_points.interpolate(SLEWS, LOADS, VALUES, slew, load)


def test_table_of_another_shape_fails():
    with pytest.raises(slew_points.StudyError, match="does not match"):
        slew_points.interpolate(SLEWS, LOADS, VALUES[:2], 2.0, 2.0)
    with pytest.raises(slew_points.StudyError, match="does not rise"):
        slew_points.interpolate([1.0, 1.0, 4.0], LOADS, VALUES, 2.0, 2.0)


LIBERTY = """  lu_table_template (delay_3x2) {
    index_1 ("1, 2, 4");
    index_2 ("1, 3");
  }
  cell (nb_inv_1) {
    pin (Y) {
      timing () {
        related_pin : "A";
        cell_rise (delay_3x2) {
          values ( \\
            "10, 30", \\
            "20, 60", \\
            "40, 100"\\
          );
        }
      }
    }
  }
"""


def test_liberty_table_is_read_with_its_template(tmp_path):
    path = tmp_path / "x.lib"
    path.write_text(LIBERTY)
    assert slew_points.liberty_table(path, "nb_inv_1", "A", "Y", "cell_rise") == (SLEWS, LOADS, VALUES)


@pytest.mark.parametrize("text, words", [(LIBERTY.replace("delay_3x2) {\n    index", "other) {\n    index"),
                                          "no template"),
                                         (LIBERTY.replace('"20, 60"', '"20, 6x"'), "cannot read"),
                                         (LIBERTY.replace("cell_rise", "cell_fall"), "no cell_rise"),
                                         (LIBERTY.replace("nb_inv_1", "nb_inv_4"), "no cell nb_inv_1")])
def test_missing_or_garbled_liberty_table_fails(tmp_path, text, words):
    path = tmp_path / "x.lib"
    path.write_text(text)
    with pytest.raises(slew_points.StudyError, match=words):
        slew_points.liberty_table(path, "nb_inv_1", "A", "Y", "cell_rise")
    with pytest.raises(slew_points.StudyError, match="missing.lib"):
        slew_points.liberty_table(tmp_path / "missing.lib", "nb_inv_1", "A", "Y", "cell_rise")


def straight(slews, loads, bend_at=None, bend=1.0):
    """Delay and slew that rise straight with the slew, but for one swept point off the line."""
    return {(s, c): {key: (s * c) * (bend if s == bend_at else 1.0) for key in ("delay_y", "slew_y")}
            for s in slews for c in loads}


@pytest.mark.parametrize("first, second", [(1.10, 0.95), (0.95, 1.10)])
def test_worst_interpolation_error_taken_in_both_orders(first, second):
    tables = straight([1.0, 2.0, 3.0, 4.0, 5.0], LOADS)
    for key in tables[(2.0, 1.0)]:
        tables[(2.0, 1.0)][key] *= first
        tables[(4.0, 3.0)][key] *= second
    error, slew, load, _ = slew_points.worst_between([1.0, 5.0], LOADS, tables, 3.0, [2.0, 3.0, 4.0], 1.0, 5.0)
    larger = max(first, second, key=lambda f: abs(1 / f - 1))
    assert (slew, load) == ((2.0, 1.0) if larger == first else (4.0, 3.0))
    assert error == pytest.approx(1 / larger - 1)


def test_worst_error_without_a_swept_point_fails():
    tables = straight([1.0, 3.0, 5.0], LOADS)
    with pytest.raises(slew_points.StudyError, match="no swept slew"):
        slew_points.worst_between([1.0, 5.0], LOADS, tables, 3.0, [1.0, 3.0, 5.0], 1.0, 5.0)


def test_candidate_without_a_simulation_fails():
    tables = straight([1.0, 2.0], LOADS)
    with pytest.raises(slew_points.StudyError, match="no simulation"):
        slew_points.candidate_errors([1.0, 2.0], LOADS, tables, {}, 1.0)


# LOAD POINTS
def load_tables(bend_load=None, bend=1.0, arc="Ar__Y"):
    """Delay and slew that rise straight with the load, but for one swept load off the line."""
    return {(arc, 1000.0): {load: {figure: (10.0 + load) * (bend if load == bend_load else 1.0)
                                   for figure in load_points.FIGURES} for load in [0.5, 1, 2, 4, 8, 16]}}


def test_straight_figures_interpolate_without_error():
    error, _, _, _ = load_points.worst([0.5, 2, 8, 16], load_tables(), "delay")
    assert error == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("first, second", [(1.10, 0.95), (0.95, 1.10)])
def test_worst_load_error_taken_in_both_orders(first, second):
    tables = load_tables()
    for load, factor in ((1, first), (4, second)):
        for figure in load_points.FIGURES:
            tables[("Ar__Y", 1000.0)][load][figure] *= factor
    error, arc, slew, load = load_points.worst([0.5, 2, 8, 16], tables, "slew")
    larger = max(first, second, key=lambda f: abs(1 / f - 1))
    assert load == (1 if larger == first else 4) and error == pytest.approx(1 / larger - 1)


def test_loads_past_the_top_of_the_index_are_not_judged():
    error, _, _, _ = load_points.worst([0.5, 2, 8], load_tables(bend_load=16, bend=2.0), "delay")
    assert error == pytest.approx(0.0, abs=1e-12)


def test_index_point_without_a_simulation_fails():
    with pytest.raises(load_points.StudyError, match="no simulation at the index point 3 fF"):
        load_points.worst([0.5, 3, 16], load_tables(), "delay")


# SETTLED HISTORY
def arcs_at(first, second):
    """Two arcs at one point whose S to H ratios are first and second."""
    return {"Ar_B0_Y": {"g22": {"H": 100.0, "S": 100.0 * first}},
            "Af_B0_Y": {"g22": {"H": 200.0, "S": 200.0 * second}}}


@pytest.mark.parametrize("first, second", [(0.91, 0.87), (0.87, 0.91)])
def test_least_ratio_taken_in_both_orders(first, second):
    found = settled.ratios(arcs_at(first, second), ["g22"])
    ratio, arc, label = settled.least(found)
    assert ratio == pytest.approx(min(first, second))
    assert arc == ("Ar_B0_Y" if first < second else "Af_B0_Y") and label == "g22"
    assert settled.largest(found)[0] == pytest.approx(max(first, second))


@pytest.mark.parametrize("first, second", [(0.912, 0.9), (0.9, 0.912)])
def test_derate_takes_the_least_cell(first, second):
    summaries = [{"least": (first, "Ar_B0_Y", "g00")}, {"least": (second, "Af_B0_Y", "g44")}]
    assert settled.derate(summaries) == 0.9


@pytest.mark.parametrize("ratio, factor", [(0.914, 0.914), (0.91399999, 0.913), (0.9149999, 0.914),
                                           (0.9140001, 0.914), (1.0, 1.0)])
def test_ratio_is_rounded_down(ratio, factor):
    assert settled.rounded_down(ratio) == factor


def test_missing_delay_fails():
    arcs = arcs_at(0.9, 0.9)
    del arcs["Af_B0_Y"]["g22"]["S"]
    with pytest.raises(settled.StudyError, match="Af_B0_Y g22: no delay after S"):
        settled.ratios(arcs, ["g22"])
    with pytest.raises(settled.StudyError, match="Af_B0_Y g44: no delay after S"):
        settled.ratios(arcs_at(0.9, 0.9), ["g22", "g44"])


@pytest.mark.parametrize("value", [-5.0, 0.0, float("nan"), "5.0e3", None])
def test_garbled_or_negative_delay_fails(value):
    arcs = arcs_at(0.9, 0.9)
    arcs["Ar_B0_Y"]["g22"]["H"] = value
    with pytest.raises(settled.StudyError, match="Ar_B0_Y g22: .*after H"):
        settled.ratios(arcs, ["g22"])
    with pytest.raises(settled.StudyError, match="not a positive number"):
        settled.rounded_down(-0.9)


def task(corner_name, arc, points, folder):
    corner = {c.name: c for c in setup.corners()}[corner_name]
    return settled.Task(corner, "nb_fa_glbb_1", arc, points, setup.history_ns(), setup.spice_options(), folder)


@needs_build
def test_failed_run_fails_the_study_naming_it(tmp_path):
    runs = [task("tt_027C_0v30", "CINf_A1B0_COUT", (("g22", 5000.0, 5.0, ("H",)),), tmp_path / "good"),
            task("tt_027C_0v30", "CINf_A9B0_COUT", (("g22", 5000.0, 5.0, ("H",)),), tmp_path / "unknown"),
            task("tt_027C_0v30", "CINf_A1B0_COUT", (("g22", 1e9, 5.0, ("H",)),), tmp_path / "ramp")]
    with pytest.raises(settled.StudyError) as failure:
        settled.run(runs)
    text = str(failure.value)
    assert "2 of 3 runs failed" in text and "no arc CINf_A9B0_COUT" in text and "no longer than" in text


@needs_build
def test_settled_job_meets_the_hand_deck(tmp_path):
    point = (("g22", 5000.0, 5.0, ("H", "S")),)
    delays = settled.run_task(task("tt_027C_0v30", "CINf_A1B0_COUT", point, tmp_path / "study"))
    assert isinstance(delays, dict), delays
    deck = (CASES / "glbb_carry_settled.sp").read_text()
    deck = deck.replace("MODELS", str(kit_file("libs.tech", "combined", "sky130.lib.spice")))
    (tmp_path / "deck.sp").write_text(deck.replace("NETLIST", str(ROOT / "build/annotated/nb_fa_glbb_1.spice")))
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True,
                         env=dict(os.environ, OMP_NUM_THREADS="1"))
    found = re.search(r"^delay = ([0-9.eE+-]+)$", run.stdout, re.M)
    assert run.returncode == 0 and found, run.stdout[-2000:] + run.stderr[-2000:]
    by_hand = float(found.group(1)) * 1e9
    assert delays["g22"]["S"] == pytest.approx(by_hand, rel=0.02)
    # the history H is 7 % slower, so a history that went astray fails
    assert delays["g22"]["H"] != pytest.approx(by_hand, rel=0.02)


def corner_results(corner, bad=None):
    """Every arc of both GLBB cells at every search point of corner, S a tenth faster than H but for
    bad {(arc, label): S delay}."""
    grid = setup.grids()[corner]
    labels = [settled.point_label(i, j) for i, j in grid.search_points()]
    centre = settled.point_label(*setup.CENTRE)
    results = {}
    for cell, arcs in (("nb_fa_glbb_1", ["Ar_B0CIN0_SUM", "CINf_A1B0_COUT"]), ("nb_aoi22_glbb_1", ["A1f_A21B10B20_Y"])):
        for arc in arcs:
            delays = {label: {"H": 1000.0, "S": (bad or {}).get((arc, label), 900.0)} for label in labels}
            delays[centre]["S2"] = delays[centre]["S"]
            results[(corner, cell, arc)] = delays
    return results


def test_report_gives_the_derate_of_a_corner():
    _, factors, failures = settled.report(corner_results("tt_027C_0v50"), ["tt_027C_0v50"])
    assert factors == {"tt_027C_0v50": 0.9} and failures == []


def test_report_fails_a_corner_with_a_delay_that_is_not_positive():
    results = corner_results("ss_027C_0v30", {("A1f_A21B10B20_Y", "g50"): -120.0, ("A1f_A21B10B20_Y", "g54"): 0.0})
    table, factors, failures = settled.report(results, ["ss_027C_0v30"])
    assert factors == {} and "| ss_027C_0v30 | nb_aoi22_glbb_1 | fails |" in table
    assert len(failures) == 1 and "2 of 5 points failed" in failures[0]
    assert "A1f_A21B10B20_Y g50: delay after S is -120 ns" in failures[0] and "g54" in failures[0]


@pytest.mark.parametrize("after_h, after_s, passes", [(5330 * 1.029, 4870.0, True), (5330.0, 4870 * 0.971, True),
                                                      (5330 * 1.031, 4870.0, False), (5330.0, 4870 * 0.969, False)])
def test_carry_check_allows_three_percent(after_h, after_s, passes):
    delays = {"carry": {"H": after_h, "S": after_s}}
    if passes:
        assert "Carry check" in settled.carry_check(delays)
    else:
        with pytest.raises(settled.StudyError, match="more than 3% apart"):
            settled.carry_check(delays)


def test_carry_check_without_its_delays_fails():
    with pytest.raises(settled.StudyError, match="carry: no delay after H"):
        settled.carry_check({})
