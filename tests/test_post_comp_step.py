# ==============================================================================
# test_post_comp_step.py   compensation settling figures on synthetic runs
# ==============================================================================

import math

import numpy as np
import pytest

from measure import post_comp_step

VDD = 1.2
START = 0.8e-6
COLUMNS = "time v(p2) v(y1p) v(y1n) v(p2r) v(y1pr) v(y1nr)"


def write_case(folder, tau, tau_ref, stop=2.2e-6):
    time = np.arange(0, stop, 0.05e-9)
    p2 = np.where(time < START, 0.0, VDD)

    def half(tau_half):
        rise = np.where(time < START, 0.0, 0.125 * (1 - np.exp(-(time - START) / tau_half)))
        return 0.6 + rise, 0.6 - rise

    y1p, y1n = half(tau)
    y1pr, y1nr = half(tau_ref)
    folder.mkdir()
    np.savetxt(folder / "comp_step.dat", np.column_stack([time, p2, y1p, y1n, p2, y1pr, y1nr]),
               header=COLUMNS, comments="")
    (folder / "comp_step.info").write_text("period_s 3.90625e-07\n")
    return folder


def figures(capsys):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


def test_each_copy_gets_its_own_settling(capsys, tmp_path):
    folder = write_case(tmp_path / "case", 15e-9, 30e-9)
    assert post_comp_step.main(["--folder", str(folder), "--vdd", str(VDD)]) == 0
    found = figures(capsys)
    assert found["settle_ns"] == pytest.approx(math.log(1000) * 15, rel=5e-3)
    assert found["settle_ref_ns"] == pytest.approx(math.log(1000) * 30, rel=5e-3)
    assert found["step_v"] == pytest.approx(0.25, rel=1e-3)
    assert found["step_ref_v"] == pytest.approx(0.25, rel=1e-3)


def test_short_run_fails(capsys, tmp_path):
    folder = write_case(tmp_path / "short", 15e-9, 30e-9, stop=1.5e-6)
    assert post_comp_step.main(["--folder", str(folder), "--vdd", str(VDD)]) == 1
    assert "held for 1 us" in capsys.readouterr().out
