# ==============================================================================
# test_break_loops.py  OTA1 extraction with its loops on ports
# ==============================================================================

import pathlib
import subprocess
import sys

SCRIPT = pathlib.Path(__file__).resolve().parents[1] / "layout" / "break_loops.py"

MERGED = """\
* merged by layout/merge_fingers.py from build/extracted/ota1.spice
.subckt ota1 inp inn outp outn vcmo ib1 vdd vss
X1 x1p vc1 vss vss sg13_lv_nmos w=69u l=6u ng=6
X2 x1n vc1 vss vss sg13_lv_nmos w=69u l=6u ng=6
X3 vc1 vc1 vss vss sg13_lv_nmos w=2.65u l=6u ng=1
X4 gdum vavg t2p vss sg13_lv_nmos w=50u l=1u ng=4
X5 gdum vavg t2n vss sg13_lv_nmos w=50u l=1u ng=4
X6 outp vavg vss rppd l=76u w=0.5u b=19
Cw0 vc1 vss 1e-14
Cw1 vavg vss 2e-14
.ends ota1
"""


def run(tmp_path, text):
    source = tmp_path / "ota1_merged.spice"
    target = tmp_path / "ota1_open.spice"
    source.write_text(text)
    result = subprocess.run([sys.executable, str(SCRIPT), str(source), str(target)],
                            capture_output=True, text=True)
    return result, target


def test_loads_and_sense_pairs_move_to_their_ports(tmp_path):
    result, target = run(tmp_path, MERGED)
    assert result.returncode == 0, result.stderr
    lines = target.read_text().splitlines()
    assert ".subckt ota1_open inp inn outp outn vcmo ib1 vdd vss vc1 vc1_load vavg vavg_sense" in lines
    assert "X1 x1p vc1_load vss vss sg13_lv_nmos w=69u l=6u ng=6" in lines
    assert "X2 x1n vc1_load vss vss sg13_lv_nmos w=69u l=6u ng=6" in lines
    assert "X4 gdum vavg_sense t2p vss sg13_lv_nmos w=50u l=1u ng=4" in lines
    assert ".ends ota1_open" in lines


def test_driving_side_and_wiring_stay(tmp_path):
    _, target = run(tmp_path, MERGED)
    lines = target.read_text().splitlines()
    for line in ("X3 vc1 vc1 vss vss sg13_lv_nmos w=2.65u l=6u ng=1",
                 "X6 outp vavg vss rppd l=76u w=0.5u b=19", "Cw0 vc1 vss 1e-14", "Cw1 vavg vss 2e-14"):
        assert line in lines


def test_missing_load_fails(tmp_path):
    result, target = run(tmp_path, MERGED.replace("X2 x1n vc1 vss", "X2 x1n vbn vss"))
    assert result.returncode != 0 and "vc1" in result.stderr and not target.exists()


def test_no_ota1_fails(tmp_path):
    result, target = run(tmp_path, MERGED.replace(".subckt ota1 ", ".subckt ota2 "))
    assert result.returncode != 0 and not target.exists()
