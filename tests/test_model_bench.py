# ==============================================================================
# test_model_bench.py  block runs and parameter derivation of the model bench
# ==============================================================================

import math
import types

import pytest

from model.bench import decibels, integrator1, integrator2, logic_netlist, p2_width
from measure.bitstream import DataError
from model.blocks import Corner, deck_body, figures, mismatch_header

HEADER = """* typ
.lib /kit/models/cornerMOSlv.lib mos_tt
.lib /kit/models/cornerMOShv.lib mos_tt
.lib /kit/models/cornerRES.lib res_typ
.lib /kit/models/cornerCAP.lib cap_typ
.lib /kit/models/cornerHBT.lib hbt_typ
.lib /kit/models/cornerDIO.lib dio_tt
.option seed=1 
.temp 27
.param vdd=1.2
"""


# ------------------------------------------------------------------------------
# Decks and logs
# ------------------------------------------------------------------------------

def test_mismatch_header_draws_every_section_but_the_diodes():
    lines = mismatch_header(HEADER, 7).splitlines()
    assert ".lib /kit/models/cornerMOSlv.lib mos_tt_mismatch" in lines
    assert ".lib /kit/models/cornerCAP.lib cap_typ_mismatch" in lines
    assert ".lib /kit/models/cornerDIO.lib dio_tt" in lines
    assert ".option seed=7 " in lines
    assert ".temp 27" in lines


def test_mismatch_header_without_model_sections_fails():
    with pytest.raises(DataError, match="no model section"):
        mismatch_header("* empty\n.temp 27\n", 1)


def test_deck_body_drops_the_title_and_anchors_includes(tmp_path, monkeypatch):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "a.sp").write_text("a: title\n.include ../ip/x.spice\nv1 a 0 1\n")
    monkeypatch.setattr("model.blocks.ROOT", tmp_path)
    title, body = deck_body("benches/a.sp")
    assert title == "a: title"
    assert body.splitlines() == [f".include {tmp_path / 'ip' / 'x.spice'}", "v1 a 0 1"]


def test_deck_body_sets_the_deck_parameters(tmp_path, monkeypatch):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "a.sp").write_text("a: title\n.param infs = 0.25\n.param cycles  = 222\n")
    monkeypatch.setattr("model.blocks.ROOT", tmp_path)
    _, body = deck_body("benches/a.sp", {"infs": -0.6, "cycles": 82})
    assert body.splitlines() == [".param infs = -0.6", ".param cycles = 82"]
    with pytest.raises(DataError, match="tstop"):
        deck_body("benches/a.sp", {"tstop": 1e-6})


def test_deck_body_of_a_missing_deck_fails(tmp_path, monkeypatch):
    monkeypatch.setattr("model.blocks.ROOT", tmp_path)
    with pytest.raises(DataError, match="No such file"):
        deck_body("benches/none.sp")


def test_figures_reads_prints_and_measures():
    log = "Doing analysis\nq_up                =  7.8e-06\ngain_db = 64.6\nr_p1 = 1e-10 targ= 2e-7 trig= 1e-7\n"
    assert figures(log) == {"q_up": 7.8e-06, "gain_db": 64.6}


@pytest.mark.parametrize("line", [
    "Error: no such vector inoise_spectrum",
    "doAnalyses: TRAN:  Timestep too small; time = 4.2e-05",
    "meas tran q_up when v(q)=0.6 rise=1 failed!",
    "tran simulation(s) aborted",
])
def test_figures_fails_on_a_simulator_error(line):
    with pytest.raises(DataError):
        figures(f"gain_db = 64.6\n{line}\n")


def test_corner_needs_the_signoff_environment():
    with pytest.raises(DataError, match="SIGNOFF_DIR"):
        Corner({})


# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------

def test_p2_width_wraps_across_the_period():
    period = 390.625e-9
    assert p2_width({"t_p2r": 991.4e-9, "t_p2f": 792.2e-9}, period) == pytest.approx(191.425e-9)
    assert p2_width({"t_p2r": 600e-9, "t_p2f": 790e-9}, period) == pytest.approx(190e-9)


def test_integrator1_beta_and_island_from_the_loop_gain():
    caps = {"ci1p_pf": 8.0, "ci1n_pf": 8.0, "cs1p_pf": 2.0, "cs1n_pf": 2.0, "cp_top_ff": 20.0}
    op = {"gain_db": 60.0, "slew_vus": 12.0}
    beta = 0.5
    loop = {"loop_gain_p2_db": 60.0 + 20 * math.log10(beta), "ugf_p2_mhz": 10.0}
    found = integrator1(caps, op, loop)
    assert found["c_island"] == pytest.approx(8e-12 / beta - 10e-12 - 20e-15)
    assert found["gbw1"] == pytest.approx(20e6)
    assert found["gain1"] == pytest.approx(1000)
    assert found["slew1"] == pytest.approx(12e6)
    assert found["ci1"] / (found["ci1"] + found["cs1"] + found["cp_top"] + found["c_island"]) == pytest.approx(beta)


def test_integrator1_uses_the_mean_of_both_sides():
    caps = {"ci1p_pf": 7.0, "ci1n_pf": 9.0, "cs1p_pf": 1.0, "cs1n_pf": 3.0, "cp_top_ff": 0.0}
    loop = {"loop_gain_p2_db": 60.0 + 20 * math.log10(0.4), "ugf_p2_mhz": 8.0}
    found = integrator1(caps, {"gain_db": 60.0, "slew_vus": 10.0}, loop)
    assert (found["cs1"], found["ci1"]) == (pytest.approx(2e-12), pytest.approx(8e-12))


def test_integrator1_fails_when_beta_leaves_no_island():
    caps = {"ci1p_pf": 8.0, "ci1n_pf": 8.0, "cs1p_pf": 2.0, "cs1n_pf": 2.0, "cp_top_ff": 20.0}
    loop = {"loop_gain_p2_db": 60.0 + 20 * math.log10(0.9), "ugf_p2_mhz": 10.0}
    with pytest.raises(DataError, match="island"):
        integrator1(caps, {"gain_db": 60.0, "slew_vus": 10.0}, loop)


def test_integrator1_names_a_missing_figure():
    with pytest.raises(DataError, match="ugf_p2_mhz"):
        integrator1({"ci1p_pf": 8, "ci1n_pf": 8, "cs1p_pf": 2, "cs1n_pf": 2, "cp_top_ff": 0},
                    {"gain_db": 60, "slew_vus": 10}, {"loop_gain_p2_db": 54})


def test_integrator2_beta_from_the_loop_gain():
    caps, op = {"ci2p_pf": 1.0, "ci2n_pf": 1.0, "a2": 0.5, "b2": 0.25}, {"gain_db": 50.0}
    loop = {"loop_gain_p2_db": 50.0 + 20 * math.log10(0.5), "ugf_p2_mhz": 12.0}
    found = integrator2(caps, op, {"slew_vus": 5.0}, loop)
    assert found["gbw2"] == pytest.approx(24e6)
    assert found["slew2"] == pytest.approx(5e6)
    assert found["cp2"] == pytest.approx(0.25e-12)
    assert 1 / (1 + found["a2"] + found["b2"] + found["cp2"] / found["ci2"]) == pytest.approx(0.5)


def test_integrator2_fails_when_beta_exceeds_its_capacitors():
    loop = {"loop_gain_p2_db": 50.0 + 20 * math.log10(0.8), "ugf_p2_mhz": 12.0}
    with pytest.raises(DataError, match="integrator 2"):
        integrator2({"ci2p_pf": 1.0, "ci2n_pf": 1.0, "a2": 0.5, "b2": 0.25}, {"gain_db": 50.0},
                    {"slew_vus": 5.0}, loop)


def test_integrator2_takes_its_scale_from_the_capacitors():
    caps = {"ci2p_pf": 2.0, "ci2n_pf": 2.0, "a2": 0.5, "b2": 0.25}
    loop = {"loop_gain_p2_db": 50.0 + 20 * math.log10(0.5), "ugf_p2_mhz": 12.0}
    found = integrator2(caps, {"gain_db": 50.0}, {"slew_vus": 5.0}, loop)
    assert found["ci2"] == pytest.approx(2e-12)
    assert found["cs2"] == pytest.approx(1e-12)
    assert found["cp2"] == pytest.approx(0.5e-12)


def test_decibels():
    assert decibels(20) == pytest.approx(10)


def test_written_bitstream_reads_back(tmp_path):
    from measure.sndr import read_bitstream, write_bitstream
    bits = [1.0, -1.0, -1.0, 1.0]
    write_bitstream(tmp_path / "bits.txt", bits)
    assert list(read_bitstream(tmp_path / "bits.txt")) == bits
    with pytest.raises(DataError):
        write_bitstream(tmp_path / "bad.txt", [1.0, 0.0])


# ------------------------------------------------------------------------------
# Logic views of the whole-circuit run
# ------------------------------------------------------------------------------

NETLIST = """.subckt sd_ctrl clk q vdd vss
x1 q clk vdd vss sg13g2_inv_1
.ends sd_ctrl
.subckt sd_ctrl_mixed clk q vdd vss
a1 [clk] [d_clk] logic_in
.ends sd_ctrl_mixed
.subckt other a b
.ends other
"""


def view_corner(tmp_path, monkeypatch, text=NETLIST, process="ss"):
    monkeypatch.setattr("model.bench.ROOT", tmp_path)
    (tmp_path / "build" / "rtl").mkdir(parents=True)
    (tmp_path / "build" / "rtl" / "sd_ctrl_mixed_slow.param").write_text(".param logic_threshold = 0.5\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(text)
    return types.SimpleNamespace(netlist=netlist, process=process)


def test_mixed_view_takes_the_place_of_the_gates(tmp_path, monkeypatch):
    corner = view_corner(tmp_path, monkeypatch)
    text = logic_netlist(corner, "mixed", tmp_path / "run").read_text()
    assert ".subckt sd_ctrl clk q vdd vss\na1 [clk] [d_clk] logic_in\n.ends sd_ctrl\n" in text
    assert "sg13g2_inv_1" not in text and "sd_ctrl_mixed" not in text
    assert ".subckt other a b" in text and text.endswith(".param logic_threshold = 0.5\n")


def test_gates_view_is_the_netlist_as_it_is(tmp_path, monkeypatch):
    corner = view_corner(tmp_path, monkeypatch)
    assert logic_netlist(corner, "gates", tmp_path / "run") == corner.netlist


@pytest.mark.parametrize("text, process, match", [
    (NETLIST.replace("sd_ctrl_mixed", "sd_ctrl_other"), "ss", "single"),
    (NETLIST, "tt", "sd_ctrl_mixed_typ.param"),
    (NETLIST, "sf", "no Liberty corner"),
])
def test_mixed_view_without_its_parts_fails(tmp_path, monkeypatch, text, process, match):
    corner = view_corner(tmp_path, monkeypatch, text, process)
    with pytest.raises(DataError, match=match):
        logic_netlist(corner, "mixed", tmp_path / "run")
