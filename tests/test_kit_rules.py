# ==============================================================================
# test_kit_rules.py    tie distance and wide-metal spacing figures
# ==============================================================================

import math
import pathlib
import re
import subprocess
import sys

import klayout.db as db
import pytest

SCRIPT = pathlib.Path(__file__).resolve().parents[1] / "layout" / "kit_rules.py"

ACTIV     = (1, 0)
PSD       = (14, 0)
NWELL     = (31, 0)
IND       = (27, 0)
METAL1    = (8, 0)
METAL2    = (10, 0)
METAL3    = (30, 0)
METAL4    = (50, 0)
METAL5    = (67, 0)
TOPMETAL2 = (134, 0)

FIGURE = re.compile(r"^(\w+) = (-?\d+(?:\.\d+)?)$")


# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

def write_gds(path, boxes, cells=("ota1",)):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cells[0])
    for name in cells[1:]:
        layout.create_cell(name)
    for layer, (left, bottom, right, top_edge) in boxes:
        index = layout.layer(*layer)
        top.shapes(index).insert(db.DBox(left, bottom, right, top_edge))
    layout.write(str(path))
    return path


def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                          capture_output=True, text=True)


def figures(result):
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        assert match, f"unexpected output line: {line!r}"
        values[match.group(1)] = float(match.group(2))
    assert set(values) == {"tie_distance_um", "wide_space_errors", "wide_space_worst_um"}
    return values


def measure(tmp_path, boxes):
    return figures(run(write_gds(tmp_path / "case.gds", boxes)))


def tie(left, bottom, right, top):
    return [(ACTIV, (left, bottom, right, top)), (PSD, (left - 0.2, bottom - 0.2, right + 0.2, top + 0.2))]


def nplus(left, bottom, right, top):
    return [(ACTIV, (left, bottom, right, top))]


def pair(layer, width, run_length, space):
    return [(layer, (0, 0, width, run_length)),
            (layer, (width + space, 0, 2 * width + space, run_length))]


# ------------------------------------------------------------------------------
# LU.b tie distance
# ------------------------------------------------------------------------------

def test_tie_within_20um_passes(tmp_path):
    values = measure(tmp_path, tie(-1, 0, 0, 1) + nplus(14, 0, 15, 1))
    assert values["tie_distance_um"] == pytest.approx(15.0, abs=0.01)


def test_tie_beyond_20um_reported(tmp_path):
    values = measure(tmp_path, tie(-1, -1, 0, 0) + nplus(20, 15, 21, 16))
    assert values["tie_distance_um"] == pytest.approx(math.hypot(21, 16), abs=0.01)
    assert values["tie_distance_um"] > 20


def test_long_nplus_measured_at_far_end(tmp_path):
    # A single shape from 1 um to 25 um is judged at its far end
    values = measure(tmp_path, tie(-1, 0, 0, 1) + nplus(1, 0, 25, 1))
    assert values["tie_distance_um"] == pytest.approx(25.0, abs=0.01)


def test_nplus_inside_nwell_ignored(tmp_path):
    boxes = tie(-1, 0, 0, 1) + nplus(14, 0, 15, 1) + nplus(40, 0, 41, 1)
    boxes.append((NWELL, (38, -2, 43, 3)))
    values = measure(tmp_path, boxes)
    assert values["tie_distance_um"] == pytest.approx(15.0, abs=0.01)


def test_tie_inside_nwell_does_not_count(tmp_path):
    boxes = tie(-1, 0, 0, 1) + tie(24, 0, 25, 1) + nplus(30, 0, 31, 1)
    boxes.append((NWELL, (23, -2, 26, 3)))
    values = measure(tmp_path, boxes)
    assert values["tie_distance_um"] == pytest.approx(31.0, abs=0.01)


def test_no_nplus_gives_zero(tmp_path):
    values = measure(tmp_path, tie(0, 0, 1, 1) + [(METAL1, (0, 0, 0.2, 2))])
    assert values["tie_distance_um"] == 0


def test_nplus_without_tie_fails(tmp_path):
    result = run(write_gds(tmp_path / "case.gds", nplus(0, 0, 1, 1)))
    assert result.returncode != 0
    assert result.stdout == ""
    assert "tie" in result.stderr


# ------------------------------------------------------------------------------
# Wide-line spacing
# ------------------------------------------------------------------------------

#   rule       layer       width  run    space
WIDE_CASES = [
    ("M1.e",   METAL1,     0.50,  5.0,  0.22),
    ("M1.f",   METAL1,    10.50, 15.0,  0.60),
    ("M2.e",   METAL2,     0.50,  5.0,  0.24),
    ("M3.e",   METAL3,     0.50,  5.0,  0.24),
    ("M4.e",   METAL4,     0.50,  5.0,  0.24),
    ("M5.e",   METAL5,     0.50,  5.0,  0.24),
    ("M2.f",   METAL2,    10.50, 15.0,  0.60),
    ("M5.f",   METAL5,    10.50, 15.0,  0.60),
    ("TM2.bR", TOPMETAL2,  5.50, 55.0,  5.00),
]


@pytest.mark.parametrize("rule, layer, width, run_length, space", WIDE_CASES, ids=[case[0] for case in WIDE_CASES])
def test_wide_space_fails_below_rule(tmp_path, rule, layer, width, run_length, space):
    values = measure(tmp_path, pair(layer, width, run_length, space - 0.01))
    assert values["wide_space_errors"] == 1
    assert values["wide_space_worst_um"] == pytest.approx(-0.01, abs=1e-6)


@pytest.mark.parametrize("rule, layer, width, run_length, space", WIDE_CASES, ids=[case[0] for case in WIDE_CASES])
def test_wide_space_passes_above_rule(tmp_path, rule, layer, width, run_length, space):
    values = measure(tmp_path, pair(layer, width, run_length, space + 0.01))
    assert values["wide_space_errors"] == 0
    assert values["wide_space_worst_um"] == pytest.approx(0.01, abs=1e-6)


def test_narrow_lines_not_wide(tmp_path):
    result = run(write_gds(tmp_path / "case.gds", pair(METAL2, 0.30, 5.0, 0.21)))
    values = figures(result)
    assert values["wide_space_errors"] == 0
    assert values["wide_space_worst_um"] == 0
    assert "no wide metal" in result.stderr


def test_narrow_line_beside_wide_line_checked(tmp_path):
    boxes = [(METAL2, (0, 0, 0.5, 5)), (METAL2, (0.73, 0, 0.93, 5))]
    values = measure(tmp_path, boxes)
    assert values["wide_space_errors"] == 1
    assert values["wide_space_worst_um"] == pytest.approx(-0.01, abs=1e-6)


def test_short_parallel_run_not_checked(tmp_path):
    values = measure(tmp_path, pair(METAL2, 0.50, 0.9, 0.23))
    assert values["wide_space_errors"] == 0
    assert values["wide_space_worst_um"] > 0


def test_topmetal2_inside_ind_not_checked(tmp_path):
    boxes = pair(TOPMETAL2, 5.50, 55.0, 4.0) + [(IND, (-1, -1, 16, 56))]
    values = measure(tmp_path, boxes)
    assert values["wide_space_errors"] == 0


def test_errors_counted_per_place(tmp_path):
    boxes = pair(METAL2, 0.50, 5.0, 0.23) + [(METAL2, (1.23 + 0.22, 0, 1.23 + 0.72, 5))]
    values = measure(tmp_path, boxes)
    assert values["wide_space_errors"] == 2
    assert values["wide_space_worst_um"] == pytest.approx(-0.02, abs=1e-6)


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

def assert_refused(result):
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.strip()


def test_missing_file(tmp_path):
    assert_refused(run(tmp_path / "absent.gds"))


def test_garbled_file(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(bytes(range(256)) * 8)
    assert_refused(run(path))


def test_truncated_gds(tmp_path):
    path = write_gds(tmp_path / "case.gds", tie(0, 0, 1, 1))
    path.write_bytes(path.read_bytes()[:60])
    assert_refused(run(path))


def test_oasis_refused(tmp_path):
    layout = db.Layout()
    layout.create_cell("ota1").shapes(layout.layer(*METAL1)).insert(db.Box(0, 0, 500, 500))
    path = tmp_path / "case.oas"
    layout.write(str(path))
    assert_refused(run(path))


def test_two_top_cells_refused(tmp_path):
    path = write_gds(tmp_path / "case.gds", tie(0, 0, 1, 1), cells=("ota1", "spare"))
    result = run(path)
    assert_refused(result)
    assert "spare" in result.stderr
    assert figures(run(path, "--cell", "ota1"))["tie_distance_um"] == 0


def test_missing_cell_refused(tmp_path):
    assert_refused(run(write_gds(tmp_path / "case.gds", tie(0, 0, 1, 1)), "--cell", "ota2"))


# ------------------------------------------------------------------------------
# Ports against the simulated netlist
# ------------------------------------------------------------------------------

def labelled_gds(path, labels):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("ota1")
    top.shapes(layout.layer(*ACTIV)).insert(db.DBox(0, 0, 1, 1))
    top.shapes(layout.layer(*PSD)).insert(db.DBox(-0.2, -0.2, 1.2, 1.2))
    for number, name in enumerate(labels):
        top.shapes(layout.layer(30, 25)).insert(db.DText(name, db.DTrans(number, 0)))
    layout.write(str(path))
    return path


def test_netlist_ports_all_labelled(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt ota1 inp inn\n+ vdd vss\nx1 inp inn vdd vss other\n.ends ota1\n")
    gds = labelled_gds(tmp_path / "case.gds", ["inp", "inn", "vdd", "vss"])
    assert figures(run(gds, "--netlist", netlist))["tie_distance_um"] == 0


def test_netlist_port_without_label_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt ota1 inp inn vdd vss vcmo\n.ends ota1\n")
    gds = labelled_gds(tmp_path / "case.gds", ["inp", "inn", "vdd", "vss"])
    result = run(gds, "--netlist", netlist)
    assert result.returncode != 0 and result.stdout == ""
    assert "vcmo" in result.stderr


def test_netlist_without_the_cell_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt ota2 inp inn vdd vss\n.ends ota2\n")
    gds = labelled_gds(tmp_path / "case.gds", ["inp", "inn", "vdd", "vss"])
    result = run(gds, "--netlist", netlist)
    assert result.returncode != 0 and result.stdout == ""
