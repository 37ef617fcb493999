from pathlib import Path

import pytest

from nudgebody.schematic import SchematicError, read

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"


def test_reads_the_adder():
    adder = read(ROOT / "cells/nb_fa_glbb_1/nb_fa_glbb_1.spice")
    assert adder.ports == ["A", "B", "CIN", "COUT", "SUM", "VPWR", "VGND"]
    assert len(adder.devices) == 36
    assert sum(d.kind == "n" for d in adder.devices.values()) == 18
    assert adder.devices["XNSC3"].w == pytest.approx(1.83)


def test_kit_units_in_micro():
    path = CASES / "units.spice"
    path.write_text(".subckt c A Y VPWR VGND VPB VNB\n"
                    "XN Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=650000u l=150000u\n.ends\n")
    try:
        assert read(path).devices["XN"].w == pytest.approx(0.65)
    finally:
        path.unlink()


@pytest.mark.parametrize("case, words", [
    ("garbled.spice", "garbled.spice:2"),
    ("nokit.spice", "nokit_fd_pr__nfet"),
    ("unended.spice", "has no .ends"),
    ("missing.spice", "missing.spice"),
])
def test_bad_schematics_fail_by_name(case, words):
    with pytest.raises(SchematicError, match=words.replace(".", r"\.")):
        read(CASES / case)
