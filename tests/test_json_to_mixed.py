# ==============================================================================
# test_json_to_mixed.py  mixed-signal view of sd_ctrl
# ==============================================================================

import io
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow"))

import json_to_mixed  # noqa: E402

ORDERS = {
    "sg13g2_inv_1":     ["Y", "A", "VDD", "VSS"],
    "sg13g2_and2_1":    ["X", "A", "B", "VDD", "VSS"],
    "sg13g2_nand2b_1":  ["Y", "A_N", "B", "VDD", "VSS"],
    "sg13g2_dfrbpq_1":  ["Q", "CLK", "D", "RESET_B", "VDD", "VSS"],
    "sg13g2_dlhq_1":    ["Q", "D", "GATE", "VDD", "VSS"],
    "sg13g2_tiehi":     ["L_HI", "VDD", "VSS"],
    "sg13g2_sighold":   ["SH", "VDD", "VSS"],
}

OUTPUTS = {"Y", "X", "Q", "L_HI", "SH"}


def cell(kind, **pins):
    return {"type": kind, "connections": {pin: [bit] for pin, bit in pins.items()},
            "port_directions": {pin: "output" if pin in OUTPUTS else "input" for pin in pins}}


def module(cells):
    """clk (2), rst_n (3) and q (4) in, out (5) and hold (6) out."""
    ports = {"clk": ("input", 2), "rst_n": ("input", 3), "q": ("input", 4),
             "out": ("output", 5), "hold": ("output", 6)}
    return {"ports": {name: {"direction": direction, "bits": [bit]} for name, (direction, bit) in ports.items()},
            "netnames": {}, "cells": cells}


def small_design():
    return module({
        "a_gate":  cell("sg13g2_and2_1", X=10, A=2, B=11),
        "b_latch": cell("sg13g2_dlhq_1", Q=11, D=6, GATE=12),
        "c_clkb":  cell("sg13g2_inv_1", Y=12, A=2),
        "d_count": cell("sg13g2_dfrbpq_1", Q=13, CLK=10, D=14, RESET_B=3),
        "e_next":  cell("sg13g2_nand2b_1", Y=14, A_N=13, B=6),
        "f_hold":  cell("sg13g2_dfrbpq_1", Q=6, CLK=10, D=13, RESET_B=3),
        "g_out":   cell("sg13g2_dfrbpq_1", Q=5, CLK=2, D=4, RESET_B=3),
    })


def written(design):
    out = io.StringIO()
    json_to_mixed.write_subckt("ctl", design, ORDERS, {"clk", "q"}, out)
    return out.getvalue()


# ------------------------------------------------------------------------------
# Partition and bridges
# ------------------------------------------------------------------------------

def test_partition_keeps_pins_clock_readers_and_latches_on_transistors():
    transistors, events = json_to_mixed.partition(small_design(), ORDERS, {"clk", "q"})
    assert transistors == ["a_gate", "b_latch", "c_clkb", "f_hold", "g_out"]
    assert events == ["d_count", "e_next"]


def test_bridges_only_where_the_sides_meet():
    text = written(small_design())
    bridges = sorted(line.split()[0] for line in text.splitlines() if line.startswith(("a_in_", "a_out_")))
    # gated clock and hold into the counter, rst_n to its clear; the counter's state back to the hold flop
    assert bridges == ["a_in_hold", "a_in_n10", "a_in_rst_n", "a_out_n13"]
    assert "a_in_clk" not in text and "a_in_q" not in text


def test_compound_cell_and_flop_clear():
    text = written(small_design())
    assert "a4_0 d_n13 d_4_a logic_inverter_inner" in text
    assert "a4_1 [d_4_a d_hold] d_n14 logic_nand2b" in text
    assert "a3 d_n14 d_n10 logic_zero d_rst_n_high d_n13 NULL logic_dfrbpq" in text
    assert "a_d_rst_n_high d_rst_n d_rst_n_high logic_clear" in text
    assert ".subckt ctl_mixed clk rst_n q out hold vdd vss" in text


def test_cell_without_event_form_fails():
    design = small_design()
    design["cells"]["h_odd"] = cell("sg13g2_sighold", SH=20)
    with pytest.raises(SystemExit, match="sighold"):
        written(design)


def test_cell_without_directions_fails():
    design = small_design()
    del design["cells"]["e_next"]["port_directions"]
    with pytest.raises(SystemExit, match="directions"):
        json_to_mixed.partition(design, ORDERS, {"clk"})


# ------------------------------------------------------------------------------
# Liberty timing
# ------------------------------------------------------------------------------

LIBERTY = """library (tiny) {
  time_unit : "1ns";
  input_threshold_pct_rise : 50;
  cell ("sg13g2_inv_1") {
    pin (Y) { timing () { related_pin : "A";
      cell_rise (t) { index_1 ("0.1, 0.2"); values ( \\
        "0.021, 0.05", "0.03, 0.06"); }
      cell_fall (t) { index_1 ("0.1, 0.2"); values ("0.018, 0.04", "0.02, 0.05"); } } }
  }
  cell ("sg13g2_tiehi") {
    pin (L_HI) { function : "1"; }
  }
}
"""


def test_liberty_delays_and_threshold(tmp_path):
    path = tmp_path / "tiny.lib"
    path.write_text(LIBERTY)
    threshold, delays = json_to_mixed.liberty_timing(path, ["sg13g2_inv_1"])
    assert threshold == 0.5
    assert delays["sg13g2_inv_1"] == pytest.approx((21e-12, 18e-12))


def test_liberty_missing_cell_or_table_fails(tmp_path):
    path = tmp_path / "tiny.lib"
    path.write_text(LIBERTY)
    with pytest.raises(SystemExit, match="no cell"):
        json_to_mixed.liberty_timing(path, ["sg13g2_nand2_1"])
    with pytest.raises(SystemExit, match="cell_rise"):
        json_to_mixed.liberty_timing(path, ["sg13g2_tiehi"])
