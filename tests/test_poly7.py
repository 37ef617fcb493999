import gdstk
import pytest

from nudgebody import poly7
from nudgebody.poly7 import Poly7Error, check, read_report

DIFF, POLY = (65, 20), (66, 20)


def write(path, shapes, tops=1):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    for index in range(tops):
        cell = library.new_cell(f"poly7_case{index}")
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


def test_missing_layout_fails(tmp_path):
    with pytest.raises(Poly7Error, match="absent.gds: no such layout"):
        check(tmp_path / "absent.gds", tmp_path)


def test_garbled_layout_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_text("not a stream\n")
    with pytest.raises(Poly7Error, match="garbled.gds: not a readable layout"):
        check(path, tmp_path)


def test_two_top_cells_fail(tmp_path):
    with pytest.raises(Poly7Error, match="two.gds: 2 top cells"):
        check(write(tmp_path / "two.gds", transistor(0.25, 0.25), tops=2), tmp_path)


def _report(tmp_path, categories, items):
    path = tmp_path / "case.lyrdb"
    path.write_text("<?xml version='1.0'?><report-database><categories>"
                    + "".join(f"<category><name>{c}</name></category>" for c in categories)
                    + "</categories><items>" + "".join(items) + "</items></report-database>")
    return path


def _item(value, category="'poly.7'"):
    return f"<item><category>{category}</category><cell>c</cell><values><value>{value}</value></values></item>"


def test_report_with_a_marker(tmp_path):
    markers = read_report(_report(tmp_path, ["poly.7"], [_item("polygon: (1,2;1,3;4,3;4,2)")]))
    assert [m.box for m in markers] == [(1, 2, 4, 3)]


@pytest.mark.parametrize("categories, items, message", [
    ([], [], "holds no category poly.7"),
    (["poly.7"], [_item("polygon: (1,2;1,3")], "marker not understood"),
    (["poly.7"], [_item("edge: (1,2;1,3)")], "marker not understood"),
    (["poly.7"], [_item("polygon: (1,2;x,3)")], "marker not understood"),
    (["poly.7"], [_item("box: (1,2;1,3)", "'poly.8'")], "unknown category"),
    (["poly.7"], [_item("box: (1,2;1,3)</value><value>box: (1,2;1,3)")], "item with 2 values"),
])
def test_garbled_report_fails(tmp_path, categories, items, message):
    with pytest.raises(Poly7Error, match=message):
        read_report(_report(tmp_path, categories, items))


def test_report_that_is_no_database_fails(tmp_path):
    path = tmp_path / "case.lyrdb"
    path.write_text("<report-database>")
    with pytest.raises(Poly7Error, match="case.lyrdb: not a report database"):
        read_report(path)
    with pytest.raises(Poly7Error, match="absent.lyrdb: no report"):
        read_report(tmp_path / "absent.lyrdb")


def test_command_fails_on_a_marker_and_on_an_error(tmp_path, capsys):
    clean = write(tmp_path / "clean.gds", transistor(0.25, 0.25))
    short = write(tmp_path / "short.gds", transistor(0.25, 0.245))
    out = str(tmp_path / "out")
    assert poly7.main([str(clean), "--out", out]) == 0
    assert poly7.main([str(clean), str(short), "--out", out]) == 1
    assert "FAIL  " + str(short) + ": 1 of poly.7" in capsys.readouterr().out
    assert poly7.main([str(clean), str(tmp_path / "absent.gds"), "--out", out]) == 1
    assert "ERROR " in capsys.readouterr().out


def test_deck_that_klayout_refuses_fails(tmp_path, monkeypatch):
    deck = tmp_path / "broken.drc"
    deck.write_text("source($input, $top_cell)\nreport('x', $report)\nno_such_command(1)\n")
    monkeypatch.setattr(poly7, "DECK", deck)
    with pytest.raises(Poly7Error, match="case.gds: KLayout failed"):
        check(write(tmp_path / "case.gds", transistor(0.25, 0.25)), tmp_path)
