# =============================================================================
# test_spice_netlist.py  Tests of the kit-cell netlist writer
# =============================================================================

import json
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))

import spice_netlist  # noqa: E402

KIT = os.path.join(os.path.dirname(__file__), "cases", "kit_cells.spice")


def module(cells, ports=None):
    ports = ports or {
        "clk": {"direction": "input", "bits": [2]},
        "d": {"direction": "input", "bits": [3, 4]},
        "q": {"direction": "output", "bits": [5]},
    }
    return {"modules": {"top": {"ports": ports, "cells": cells,
                                "netnames": {"inner": {"bits": [6], "hide_name": 0}}}}}


def flop(d, q, reset):
    return {"type": "sky130_fd_sc_hd__dfrtp_1",
            "port_directions": {"CLK": "input", "D": "input", "RESET_B": "input", "Q": "output"},
            "connections": {"Q": [q], "RESET_B": [reset], "D": [d], "CLK": [2]}}


def test_pins_follow_the_kit_order_with_supplies():
    text = spice_netlist.convert(module({"f": flop(3, 6, 4)}), "top", KIT)
    lines = text.splitlines()
    assert lines[0] == ".subckt top clk d_0 d_1 q vdd vss"
    assert lines[1] == "Xf clk d_0 d_1 vss vss vdd vdd inner sky130_fd_sc_hd__dfrtp_1"
    assert lines[-1] == ".ends top"


def test_swapped_connections_stay_on_their_pins():
    text = spice_netlist.convert(module({"f": flop(4, 5, 3)}), "top", KIT)
    assert "Xf clk d_1 d_0 vss vss vdd vdd q sky130_fd_sc_hd__dfrtp_1" in text


def test_constant_input_goes_to_a_rail():
    text = spice_netlist.convert(module({"f": flop(3, 5, "1")}), "top", KIT)
    assert "Xf clk d_0 vdd vss vss vdd vdd q sky130_fd_sc_hd__dfrtp_1" in text


def test_cell_missing_from_the_kit_fails():
    cells = {"g": {"type": "sky130_fd_sc_hd__nokit_1", "connections": {"A": [3]}}}
    with pytest.raises(spice_netlist.NetlistError):
        spice_netlist.convert(module(cells), "top", KIT)


def test_ports_sharing_a_net_fail():
    ports = {"a": {"direction": "output", "bits": [5]}, "b": {"direction": "output", "bits": [5]}}
    with pytest.raises(spice_netlist.NetlistError):
        spice_netlist.convert(module({}, ports), "top", KIT)


def test_named_but_empty_pin_fails():
    cell = flop(3, 5, 4)
    cell["connections"]["D"] = []
    with pytest.raises(spice_netlist.NetlistError):
        spice_netlist.convert(module({"f": cell}), "top", KIT)


def test_garbled_json_fails(tmp_path):
    source = tmp_path / "netlist.json"
    source.write_text('{"modules": {"top": ')
    assert spice_netlist.main([str(source), "top", KIT, str(tmp_path / "out.sp")]) == 1
    assert not (tmp_path / "out.sp").exists()


def test_missing_top_fails(tmp_path):
    source = tmp_path / "netlist.json"
    source.write_text(json.dumps(module({})))
    assert spice_netlist.main([str(source), "other", KIT, str(tmp_path / "out.sp")]) == 1
