import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("logic_spice", ROOT / "adc" / "logic_spice.py")
logic_spice = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic_spice)

KIT = """.subckt sky130_fd_sc_hd__clkinv_1 A VGND VNB VPB VPWR Y
.ends
.subckt sky130_fd_sc_hd__conb_1 VGND VNB VPB VPWR HI LO
.ends
"""


def design(cells):
    ports = {name: {"direction": "input", "bits": [bit]}
             for bit, name in enumerate(["clk", "rst_n", "start", "ha", "la", "hb", "lb"], 2)}
    ports["first"] = {"direction": "output", "bits": [9]}
    ports["first_swap"] = {"direction": "output", "bits": [35]}
    ports["dout"] = {"direction": "output", "bits": list(range(10, 20))}
    ports["dvalid"] = {"direction": "output", "bits": [20]}
    return {"modules": {"adc_ctrl": {"ports": ports, "cells": cells, "netnames": {}}}}


def inverter(source, sink):
    return {"type": "sky130_fd_sc_hd__clkinv_1",
            "port_directions": {"A": "input", "Y": "output"},
            "connections": {"A": [source], "Y": [sink]}}


@pytest.fixture
def kit(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(KIT)
    return logic_spice.kit_ports(path)


def test_kit_port_order(kit):
    cells = {"a": inverter(2, 9), "b": inverter(8, 12), "c": inverter(4, 35)}
    lines = logic_spice.netlist(design(cells), kit)
    assert lines == ["x1 clk vssd vssd vddd vddd first sky130_fd_sc_hd__clkinv_1",
                     "x2 lb vssd vssd vddd vddd dout2 sky130_fd_sc_hd__clkinv_1",
                     "x3 start vssd vssd vddd vddd first_swap sky130_fd_sc_hd__clkinv_1"]


def test_open_output_gets_own_net(kit):
    tie = {"type": "sky130_fd_sc_hd__conb_1", "port_directions": {"HI": "output", "LO": "output"},
           "connections": {"LO": [20]}}
    assert logic_spice.netlist(design({"t": tie}), kit) == [
        "x1 vssd vssd vddd vddd open1_hi dvalid sky130_fd_sc_hd__conb_1"]


def test_constant_pin_fails(kit):
    with pytest.raises(ValueError, match="tie cell"):
        logic_spice.netlist(design({"a": inverter("0", 9)}), kit)


def test_cell_outside_kit_fails(kit):
    cell = inverter(2, 9)
    cell["type"] = "nokit_inv_1"
    with pytest.raises(ValueError, match="no SPICE model"):
        logic_spice.netlist(design({"a": cell}), kit)


@pytest.mark.parametrize("port", ["dvalid", "first_swap"])
def test_missing_port_fails(kit, port):
    broken = design({})
    del broken["modules"]["adc_ctrl"]["ports"][port]
    with pytest.raises(ValueError, match=port):
        logic_spice.netlist(broken, kit)


def test_empty_kit_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text("* nothing here\n")
    with pytest.raises(ValueError):
        logic_spice.kit_ports(path)


def with_swap(cells):
    tested = design(cells)
    module = tested["modules"]["adc_ctrl"]
    module["ports"]["swap"] = {"direction": "input", "bits": [21]}
    module["ports"]["dext"] = {"direction": "output", "bits": list(range(22, 35))}
    module["netnames"] = {"swap": {"hide_name": 0, "bits": [21]},
                          "mode": {"hide_name": 0, "bits": [40]}}
    return tested


def test_swap_port_on_ground(kit):
    lines = logic_spice.netlist(with_swap({"a": inverter(21, 9), "b": inverter(40, 12)}), kit)
    assert lines == ["x1 vssd vssd vssd vddd vddd first sky130_fd_sc_hd__clkinv_1",
                     "x2 mode vssd vssd vddd vddd dout2 sky130_fd_sc_hd__clkinv_1"]
    assert not any("swap" in line.split() for line in lines)


def test_unlisted_input_fails(kit):
    broken = with_swap({"a": inverter(2, 9)})
    broken["modules"]["adc_ctrl"]["ports"]["scan"] = {"direction": "input", "bits": [41]}
    with pytest.raises(ValueError, match="scan"):
        logic_spice.netlist(broken, kit)


def test_tied_output_fails(kit):
    broken = with_swap({"a": inverter(2, 9)})
    broken["modules"]["adc_ctrl"]["ports"]["swap"]["direction"] = "output"
    with pytest.raises(ValueError, match="swap"):
        logic_spice.netlist(broken, kit)
