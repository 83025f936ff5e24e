# ==============================================================================
# test_merge_fingers.py  merging of extracted MOS fingers
# ==============================================================================

import pathlib
import subprocess
import sys

SCRIPT = pathlib.Path(__file__).resolve().parents[1] / "layout" / "merge_fingers.py"

EXTRACTED = """\
* ota1, extracted by Magic
.subckt ota1 d g s vdd vss
X0 d g s vss sg13_lv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.5u pre_layout=0
X1 s g d vss sg13_lv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.5u pre_layout=0
X2 d g s vss sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.5u pre_layout=0
X3 d g s vss sg13_lv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=1u pre_layout=0
X4 vdd vdd vdd vdd sg13_lv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.5u pre_layout=0
X5 d s vss rppd l=5.6u w=0.5u b=0 ps=0.18u
Cw0 d g 2.5e-16
Cw1 d vss 1.4e-15
.ends ota1
"""


# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

def merge(tmp_path, text):
    source = tmp_path / "ota1.spice"
    target = tmp_path / "ota1_merged.spice"
    source.write_text(text)
    result = subprocess.run([sys.executable, str(SCRIPT), str(source), str(target)],
                            capture_output=True, text=True)
    return result, target


def devices(path):
    found = {}
    for line in path.read_text().splitlines():
        fields = line.split()
        if fields and fields[0].startswith("X"):
            params = dict(field.split("=", 1) for field in fields[5:] if "=" in field)
            found[fields[0]] = (fields[1:5], fields[5] if "=" not in fields[5] else None, params)
    return found


# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------

def test_parallel_fingers_merge_with_either_orientation(tmp_path):
    result, target = merge(tmp_path, EXTRACTED)
    assert result.returncode == 0, result.stderr
    merged = devices(target)
    nets, model, params = merged["X0"]
    assert nets == ["d", "g", "s", "vss"] and model == "sg13_lv_nmos"
    assert params["w"] == "4u" and params["ng"] == "2" and params["l"] == "0.5u"
    assert params["ad"] == "1.36p" and params["ps"] == "9.36u"
    assert "X1" not in merged


def test_other_finger_width_or_length_stays_apart(tmp_path):
    _, target = merge(tmp_path, EXTRACTED)
    merged = devices(target)
    assert merged["X2"][2]["w"] == "1u" and merged["X2"][2]["ng"] == "1"
    assert merged["X3"][2]["l"] == "1u"


def test_shorted_dummy_dropped(tmp_path):
    _, target = merge(tmp_path, EXTRACTED)
    assert "X4" not in devices(target)


def test_other_lines_unchanged(tmp_path):
    _, target = merge(tmp_path, EXTRACTED)
    text = target.read_text()
    for line in ("X5 d s vss rppd l=5.6u w=0.5u b=0 ps=0.18u", "Cw0 d g 2.5e-16",
                 "Cw1 d vss 1.4e-15", ".subckt ota1 d g s vdd vss", ".ends ota1"):
        assert line in text.splitlines()


def test_missing_file_fails(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none.spice"),
                             str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert result.returncode != 0 and not (tmp_path / "out.spice").exists()


def test_garbled_netlist_fails(tmp_path):
    result, target = merge(tmp_path, "this is not a netlist\n")
    assert result.returncode != 0 and not target.exists()


def test_unreadable_width_fails(tmp_path):
    text = EXTRACTED.replace("w=1u l=0.5u", "w=1q l=0.5u")
    result, target = merge(tmp_path, text)
    assert result.returncode != 0 and "1q" in result.stderr and not target.exists()
