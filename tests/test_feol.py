import gdstk
import pytest

from nudgebody import feol
from nudgebody.feol import FeolError, check, read_report

DIFF, POLY, NPC = (65, 20), (66, 20), (95, 20)


def write(path, shapes, tops=1):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    for index in range(tops):
        cell = library.new_cell(f"feol_case{index}")
        for (layer, datatype), box in shapes:
            cell.add(gdstk.rectangle(box[:2], box[2:], layer=layer, datatype=datatype))
    library.write_gds(path)
    return path


def transistor(left, right, step=None):
    """A 1 um wide n diffusion under a 0.15 um gate at x = 0 to 0.15, reaching left and right um past it.

    With step set, the diffusion narrows to 0.5 um that far right of the gate.
    """
    shapes = [(POLY, (0, -0.2, 0.15, 1.2)), (DIFF, (-left, 0, 0.15 + right, 1.0 if step is None else 0.5))]
    if step is not None:
        shapes.append((DIFF, (-left, 0, 0.15 + step, 1.0)))
    return shapes


# the limit is 0.25 um; 0.245 um is the next value on the kit's 5 nm grid
@pytest.mark.parametrize("left, right, count", [(0.25, 0.25, 0), (0.245, 0.25, 1), (0.25, 0.245, 1),
                                                (0.245, 0.245, 2)])
def test_source_and_drain_lengths(tmp_path, left, right, count):
    markers = check(write(tmp_path / "case.gds", transistor(left, right)), tmp_path)
    assert len(markers) == count


@pytest.mark.parametrize("step, count", [(0.25, 0), (0.245, 1)])
def test_step_in_the_diffusion_beside_a_gate(tmp_path, step, count):
    markers = check(write(tmp_path / "case.gds", transistor(0.3, 0.6, step=step)), tmp_path)
    assert len(markers) == count
    if count:
        # the marker spans from the gate's edge to the step, over the part of the gate the step faces
        assert markers[0].box == pytest.approx((0.15, 0.5, 0.395, 1.0))


# npc.4: the limit is 0.09 um, and 0.085 um is the next value on the grid; the gate is at x = 0 to
# 0.15 and y = 0 to 1, and NPC, 0.5 um square, lies below, above, left or right of it
NPC_PLACES = {
    "below": lambda s: (0, -s - 0.5, 0.5, -s),
    "above": lambda s: (0, 1 + s, 0.5, 1.5 + s),
    "left": lambda s: (-s - 0.5, 0, -s, 0.5),
    "right": lambda s: (0.15 + s, 0, 0.65 + s, 0.5),
}


@pytest.mark.parametrize("side", NPC_PLACES)
@pytest.mark.parametrize("space, count", [(0.09, 0), (0.085, 1)])
def test_npc_spacing_to_a_gate(tmp_path, side, space, count):
    shapes = transistor(0.3, 0.3) + [(NPC, NPC_PLACES[side](space))]
    markers = check(write(tmp_path / "case.gds", shapes), tmp_path)
    assert [m.rule for m in markers] == ["npc.4"] * count


def test_npc_marker_spans_both_edges(tmp_path):
    # NPC's lower edge at y = 1.085, above the gate's upper edge at y = 1; the marker holds the part of
    # the NPC edge within 0.09 um of the gate, 0.0296 um past each end of the gate (the root of
    # 0.09^2 - 0.085^2)
    shapes = transistor(0.3, 0.3) + [(NPC, (-0.5, 1.085, 0.65, 1.6))]
    markers = check(write(tmp_path / "case.gds", shapes), tmp_path)
    assert len(markers) == 1
    assert markers[0].box == pytest.approx((-0.0295, 1.0, 0.1795, 1.085), abs=0.001)


def test_npc_corner_to_a_gate_corner(tmp_path):
    # corner to corner: 0.06 um across and 0.065 um up is 0.088 um apart, under 0.09; 0.06 and 0.07 um is
    # 0.092. KLayout marks the near corner once from each of the two edges that meet there.
    near = transistor(0.3, 0.3) + [(NPC, (0.21, 1.065, 0.71, 1.565))]
    far = transistor(0.3, 0.3) + [(NPC, (0.21, 1.07, 0.71, 1.57))]
    markers = check(write(tmp_path / "near.gds", near), tmp_path)
    assert markers and {m.rule for m in markers} == {"npc.4"}
    assert check(write(tmp_path / "far.gds", far), tmp_path) == []


def test_missing_layout_fails(tmp_path):
    with pytest.raises(FeolError, match="absent.gds: no such layout"):
        check(tmp_path / "absent.gds", tmp_path)


def test_garbled_layout_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_text("not a stream\n")
    with pytest.raises(FeolError, match="garbled.gds: not a readable layout"):
        check(path, tmp_path)


def test_two_top_cells_fail(tmp_path):
    with pytest.raises(FeolError, match="two.gds: 2 top cells"):
        check(write(tmp_path / "two.gds", transistor(0.25, 0.25), tops=2), tmp_path)


def _report(tmp_path, categories, items):
    path = tmp_path / "case.lyrdb"
    path.write_text("<?xml version='1.0'?><report-database><categories>"
                    + "".join(f"<category><name>{c}</name></category>" for c in categories)
                    + "</categories><items>" + "".join(items) + "</items></report-database>")
    return path


def _item(value, category="'poly.7'"):
    return f"<item><category>{category}</category><cell>c</cell><values><value>{value}</value></values></item>"


BOTH = ["poly.7", "npc.4"]


def test_report_with_a_marker(tmp_path):
    markers = read_report(_report(tmp_path, BOTH, [_item("polygon: (1,2;1,3;4,3;4,2)")]))
    assert [(m.rule, m.box) for m in markers] == [("poly.7", (1, 2, 4, 3))]


@pytest.mark.parametrize("separator", ["/", "|"])
def test_report_with_an_edge_pair(tmp_path, separator):
    value = f"edge-pair: (0.815,2.025;0.565,2.025){separator}(0.615,1.95;0.765,1.95)"
    markers = read_report(_report(tmp_path, BOTH, [_item(value, "'npc.4'")]))
    assert [(m.rule, m.box) for m in markers] == [("npc.4", (0.565, 1.95, 0.815, 2.025))]


@pytest.mark.parametrize("categories, items, message", [
    ([], [], "holds no category poly.7"),
    (["poly.7"], [], "holds no category npc.4"),
    (["npc.4"], [], "holds no category poly.7"),
    (BOTH, [_item("polygon: (1,2;1,3")], "marker not understood"),
    (BOTH, [_item("edge: (1,2;1,3)")], "marker not understood"),
    (BOTH, [_item("polygon: (1,2;x,3)")], "marker not understood"),
    (BOTH, [_item("edge-pair: (1,2;1,3)")], "marker not understood"),
    (BOTH, [_item("edge-pair: (1,2;1,3)/(1,2)")], "marker not understood"),
    (BOTH, [_item("edge-pair: (1,2;1,3)/(1,2;1,3)/(1,2;1,3)")], "marker not understood"),
    (BOTH, [_item("box: (1,2;1,3)", "'poly.8'")], "unknown category"),
    (BOTH, [_item("box: (1,2;1,3)</value><value>box: (1,2;1,3)")], "item with 2 values"),
])
def test_garbled_report_fails(tmp_path, categories, items, message):
    with pytest.raises(FeolError, match=message):
        read_report(_report(tmp_path, categories, items))


def test_report_that_is_no_database_fails(tmp_path):
    path = tmp_path / "case.lyrdb"
    path.write_text("<report-database>")
    with pytest.raises(FeolError, match="case.lyrdb: not a report database"):
        read_report(path)
    with pytest.raises(FeolError, match="absent.lyrdb: no report"):
        read_report(tmp_path / "absent.lyrdb")


def test_command_fails_on_a_marker_and_on_an_error(tmp_path, capsys):
    clean = write(tmp_path / "clean.gds", transistor(0.25, 0.25))
    short = write(tmp_path / "short.gds", transistor(0.25, 0.245))
    out = str(tmp_path / "out")
    assert feol.main([str(clean), "--out", out]) == 0
    assert feol.main([str(clean), str(short), "--out", out]) == 1
    assert "FAIL  " + str(short) + ": 1 of poly.7" in capsys.readouterr().out
    near = write(tmp_path / "near.gds", transistor(0.25, 0.25) + [(NPC, NPC_PLACES["above"](0.085))])
    assert feol.main([str(clean), str(near), "--out", out]) == 1
    assert "FAIL  " + str(near) + ": 1 of npc.4" in capsys.readouterr().out
    assert feol.main([str(clean), str(tmp_path / "absent.gds"), "--out", out]) == 1
    assert "ERROR " in capsys.readouterr().out


def test_deck_that_klayout_refuses_fails(tmp_path, monkeypatch):
    deck = tmp_path / "broken.drc"
    deck.write_text("source($input, $top_cell)\nreport('x', $report)\nno_such_command(1)\n")
    monkeypatch.setattr(feol, "DECK", deck)
    with pytest.raises(FeolError, match="case.gds: KLayout failed"):
        check(write(tmp_path / "case.gds", transistor(0.25, 0.25)), tmp_path)
