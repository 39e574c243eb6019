import pytest

from adc import measure, parasitics

EXTRACTED = """* flat
.subckt mdac_core a b
X1 xseta_xhalfp_bridge xseta_xhalfp_bit0 sky130_fd_pr__cap_mim_m3_1 l=1.5 w=1.5
C1 xseta_xhalfp_bridge vssa 9.2e-15
C2 xseta_xhalfp_bit5 xseta_xhalfp_bridge 2.4e-14
C3 vcm xseta_xhalfp_bridge 4.5f
C4 xseta_xhalfn_bridge vssa 10f
C5 xsetb_xhalfp_bridge vssa 11f
C6 xsetb_xhalfn_bridge
+ vssa 12f
C7 xseta_xhalfp_top vssa 50f
.ends mdac_core
"""

SCHEMATIC = """.subckt capset_half in out
cwbridge bridge vssa 7f
cwtop top vssa 10f
.ends capset_half
"""


def test_extracted_bridge_nodes_known_answers():
    kind, result = parasitics.bridge_capacitance(EXTRACTED)
    assert kind == "extracted"
    total, fixed = result["xseta_xhalfp"]
    assert total == pytest.approx(9.2 + 24.0 + 4.5)
    assert fixed == pytest.approx(9.2 + 4.5)
    assert result["xsetb_xhalfn"] == (pytest.approx(12.0), pytest.approx(12.0))
    assert result["xseta_xhalfn"][0] == pytest.approx(10.0)


def test_schematic_netlist_gives_the_wire_estimate():
    kind, result = parasitics.bridge_capacitance(SCHEMATIC)
    assert kind == "schematic"
    assert result["xsetb_xhalfp"] == (pytest.approx(7.0), pytest.approx(7.0))


@pytest.mark.parametrize("text", ["", ".subckt other a\nc1 a 0 1f\n.ends other\n",
                                  ".subckt capset_half a\ncw1 top 0 1f\n.ends capset_half\n"])
def test_netlist_without_bridge_fails(text):
    with pytest.raises(measure.MeasurementError):
        parasitics.bridge_capacitance(text)


def test_garbled_value_fails():
    with pytest.raises(measure.MeasurementError):
        parasitics.bridge_capacitance(EXTRACTED.replace("9.2e-15", "9.2x-15"))


def test_value_units():
    assert parasitics.value("4.5f") == pytest.approx(4.5e-15)
    assert parasitics.value("2.4e-14") == pytest.approx(2.4e-14)
    assert parasitics.value("1p") == pytest.approx(1e-12)
