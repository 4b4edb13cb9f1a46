import pytest

from meas import spice, wiring
from meas.table import MeasureError

SCHEMATIC = """
.subckt stage INP OUTP VDDA VSS w=1u
XM1 OUTP INP TAIL VSS sg13_lv_nmos w={w} l=0.13u
XR1 VDDA OUTP VSS rppd w=1u l=10u
XC1 OUTP VSS cparasitic c=2f
.ends stage
.subckt slice INP OUT VDDA VSS
XA INP MID VDDA VSS stage w=2u
XB MID OUT VDDA VSS stage
XC2 MID VSS cparasitic c=1f
.ends slice
.subckt ladder TOP BOTTOM
XC1 TOP BOTTOM cparasitic c=5f
.ends ladder
"""

EXTRACTED = """* slice, extracted by Magic
.subckt slice INP OUT VDDA VSS
X0 mid INP xa_tail VSS sg13_lv_nmos w=2u l=0.13u
Cw0 mid VSS 3e-15
Cw1 xa_tail mid 1e-15
Cw2 OUT net_12_3 2e-15
Cw3 net_12_3 net_4_5 1e-15
Cw4 mid OUT 0.5e-15
.ends slice
"""


def test_nodes_are_named_as_ngspice_names_them():
    cells = wiring.subcircuits(SCHEMATIC)
    assert wiring.nodes(cells, "slice") == {"mid", "xa.tail", "xb.tail"}
    with pytest.raises(MeasureError):
        wiring.nodes(cells, "preamp")


def test_annotation_places_extracted_wiring():
    lines, moved = wiring.annotate(EXTRACTED, SCHEMATIC, {"xs1": ["IN1", "OUT1", "VDDA", "0"]})
    assert "XWxs10 xs1.mid 0 cparasitic c=3e-15" in lines
    assert "XWxs11 xs1.xa.tail xs1.mid cparasitic c=1e-15" in lines
    assert "XWxs12 out1 0 cparasitic c=2e-15" in lines
    assert "XWxs14 xs1.mid out1 cparasitic c=5e-16" in lines
    assert len(lines) == 4
    assert moved == pytest.approx(3.0 / 7.5)


def test_annotation_of_two_instances():
    lines, _ = wiring.annotate(EXTRACTED, SCHEMATIC, {"xa": ["A", "B", "VDDA", "0"], "xb": ["C", "D", "VDDA", "0"]})
    assert any(line.startswith("XWxa0 xa.mid") for line in lines)
    assert any(line.startswith("XWxb0 xb.mid") for line in lines)


def test_annotation_refuses_a_garbled_netlist():
    with pytest.raises(MeasureError):
        wiring.annotate(EXTRACTED.replace(".subckt slice", ".subckt other"), SCHEMATIC, {"xs": ["A", "B", "C", "D"]})
    with pytest.raises(MeasureError):
        wiring.annotate(EXTRACTED, SCHEMATIC, {"xs": ["A", "B", "C"]})
    with pytest.raises(MeasureError):
        wiring.annotate("\n".join(line for line in EXTRACTED.splitlines() if not line.startswith("Cw")),
                        SCHEMATIC, {"xs": ["A", "B", "C", "D"]})
    with pytest.raises(MeasureError):
        wiring.annotate(EXTRACTED.replace("3e-15", "three"), SCHEMATIC, {"xs": ["A", "B", "C", "D"]})


def test_deck_keeps_its_title_first(tmp_path):
    template = tmp_path / "deck.sp"
    template.write_text("* title\nV1 a 0 {vdd}\n.end\n")
    text = spice.deck(template, ".param vdd=1.2", {"mode": 1})
    assert text.splitlines()[:3] == ["* title", ".param vdd=1.2", ".param mode=1"]
    template.write_text("V1 a 0 1\n")
    with pytest.raises(MeasureError):
        spice.deck(template, "", {})


def test_an_ngspice_error_fails_the_run(tmp_path):
    template = tmp_path / "deck.sp"
    template.write_text("* broken\nR1 a 0 1k\n.control\nop\nprint v(nonexistent)\nquit\n.endc\n.end\n")
    with pytest.raises(MeasureError):
        spice.run(template, tmp_path / "run", "", {}, {})
