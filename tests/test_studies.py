from pathlib import Path

import pytest

from nudgebody.characterise import setup
from nudgebody.junctions import JunctionError, record_path
from nudgebody.spice.session import Corner, Job, Session
from nudgebody.studies import history, well_junctions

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
