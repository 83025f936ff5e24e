# ==============================================================================
# test_sampling.py     held-voltage figures of int1_sample on synthetic runs
# ==============================================================================

import numpy as np
import pytest

from measure import sampling
from measure.bitstream import DataError

VDD = 1.2
VREF = 0.5
PERIOD = 400e-9
RELEASE = 2.3 * PERIOD
STEP = 1e-9

# cycle order of the bench: the previous level alternates from -vref, and the
# input times it steps from +0.6 down to -0.6 FS
LEVELS_FS = np.round(np.linspace(0.6, -0.6, 13), 6)


def cubic(u):
    """Held-voltage error after +vref: a line and an odd bend (V)."""
    return 1e-3 - 2e-3 * u + 0.4 * u ** 3


def write_case(folder, mapped_fs=LEVELS_FS, error=cubic, previous=None, stop_cycle=None,
               dac=VREF, columns=None, gn_peak=1.4, gp_low=-0.3, gn_late=0.0, gp_late=0.0):
    """A run of int1_sample: cycle c samples from 2 on, p1 in the first half.

    mapped_fs are the inputs times the previous level, in cycle order.
    """
    cycles = len(mapped_fs) + 2
    previous = previous if previous is not None else [(-1.0) ** (c + 1) for c in range(cycles)]
    time = np.arange(0, (stop_cycle or cycles) * PERIOD, STEP)
    p1 = np.zeros_like(time)
    p2 = np.zeros_like(time)
    bottom = np.full_like(time, previous[0] * dac)
    inputs = np.zeros_like(time)
    for c in range(cycles):
        start = c * PERIOD
        rise1, fall1, rise2 = start + 10e-9, start + PERIOD / 2, start + PERIOD / 2 + 3e-9
        p1 += VDD * np.clip((time - rise1) / 1e-9, 0, 1) * np.clip((fall1 + 1e-9 - time) / 1e-9, 0, 1)
        p2 += VDD * np.clip((time - rise2) / 1e-9, 0, 1) * (time < start + PERIOD - 3e-9)
        mapped = mapped_fs[c - 2] * VREF if c >= 2 else 0.0
        u = previous[c] * mapped
        held = u + previous[c] * error(mapped)
        inputs[(time >= start) & (time < start + PERIOD)] = u
        bottom[(time >= rise1 + 2e-9) & (time < rise2 + 5e-9)] = held
        # the DAC level of this cycle is the previous level of the next
        following = previous[c + 1] if c + 1 < cycles else 1.0
        bottom[(time >= rise2 + 5e-9) & (time < start + PERIOD + 12e-9)] = following * dac
    table = {
        "time": time, "v(p1)": p1, "v(p2)": p2,
        "v(inp_src)": 0.6 + inputs / 2, "v(inn_src)": 0.6 - inputs / 2,
        "v(xdut.xnet.botp)": 0.6 + bottom / 2, "v(xdut.xnet.botn)": 0.6 - bottom / 2,
        "v(xdut.xnet.topp)": np.full_like(time, 0.3), "v(xdut.xnet.topn)": np.full_like(time, 0.3),
        "v(xdut.xnet.gn)": gn_peak * np.interp(time - gn_late, time, p1) / VDD,
        "v(xdut.xnet.gp)": VDD - (VDD - gp_low) * np.interp(time - gp_late, time, p1) / VDD,
    }
    names = columns or list(table)
    folder.mkdir()
    np.savetxt(folder / "int1_sample.dat", np.column_stack([table[name] for name in names]),
               header=" ".join(names), comments="")
    (folder / "int1_sample.info").write_text(f"period_s {PERIOD}\nrelease_s {RELEASE}\nvref_v {VREF}\n")
    return folder


def figures(capsys):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_curves_read_back_after_both_levels(tmp_path):
    (inputs, high, low), info, _ = sampling.read(write_case(tmp_path / "case"), VDD)
    assert info["vref_v"] == VREF
    assert inputs == pytest.approx(np.linspace(-0.3, 0.3, 13), abs=1e-9)
    assert high == pytest.approx(cubic(inputs), abs=1e-9)
    assert low == pytest.approx(-cubic(-inputs), abs=1e-9)


def test_bend_gives_its_spread(capsys, tmp_path):
    folder = write_case(tmp_path / "case")
    assert sampling.main(["--folder", str(folder), "--vdd", str(VDD)]) == 0
    found = figures(capsys)
    inputs = np.linspace(-0.3, 0.3, 13)
    bend = 0.4 * inputs ** 3
    left = bend - np.polyval(np.polyfit(inputs, bend, 1), inputs)
    assert found["spread_uv"] == pytest.approx(np.ptp(left) * 1e6, rel=1e-4)
    assert found["inl_uv"] == pytest.approx(np.max(np.abs(left)) * 1e6, rel=1e-4)
    assert found["error_max_uv"] == pytest.approx(np.max(np.abs(cubic(inputs))) * 1e6, rel=1e-4)
    assert found["levels"] == 13


@pytest.mark.parametrize("gn_peak, gp_low, stress", [(1.4, -0.3, 1.5), (1.55, -0.1, 1.55)])
def test_gate_stress_is_the_larger_swing(capsys, tmp_path, gn_peak, gp_low, stress):
    folder = write_case(tmp_path / "case", gn_peak=gn_peak, gp_low=gp_low)
    assert sampling.main(["--folder", str(folder), "--vdd", str(VDD)]) == 0
    assert figures(capsys)["gate_stress_v"] == pytest.approx(stress, abs=1e-9)


# p1 falls over 1 ns from 3 ns before p2 rises, and p2 passes a tenth of vdd
# 0.1 ns into its rise. gn (1.4 V) passes 0.3 V 0.786 ns into the fall and
# gp (-0.3 V) passes vdd - 0.3 V 0.8 ns into it, each plus its delay.
@pytest.mark.parametrize("gn_late, gp_late, margin", [(0.0, 1e-9, 1.3), (1e-9, 0.0, 1.3143),
                                                      (0.5e-9, 1e-9, 1.3), (0.0, 0.0, 2.3)])
def test_gate_off_counts_the_later_gate(capsys, tmp_path, gn_late, gp_late, margin):
    folder = write_case(tmp_path / "case", gn_late=gn_late, gp_late=gp_late)
    assert sampling.main(["--folder", str(folder), "--vdd", str(VDD)]) == 0
    assert figures(capsys)["gate_off_ns"] == pytest.approx(margin, abs=1e-3)


def test_straight_error_has_no_spread(capsys, tmp_path):
    folder = write_case(tmp_path / "case", error=lambda u: 2e-3 - 3e-3 * u)
    assert sampling.main(["--folder", str(folder), "--vdd", str(VDD)]) == 0
    found = figures(capsys)
    assert abs(found["spread_uv"]) < 1e-3
    assert abs(found["dc_inl_uv"]) < 1e-3


def test_twice_the_bend_twice_the_spread():
    inputs = np.linspace(-0.3, 0.3, 13)
    once = sampling.figures(inputs, cubic(inputs), -cubic(-inputs), VREF)
    twice = sampling.figures(inputs, 2 * cubic(inputs), -2 * cubic(-inputs), VREF)
    assert twice["spread_uv"] == pytest.approx(2 * once["spread_uv"], rel=1e-9)


def test_dc_weighting_follows_the_level_share():
    # an error after +vref alone counts (1 + u/vref)/2 of the time
    inputs = np.linspace(-0.3, 0.3, 13)
    high = np.where(inputs > 0.1, 1e-4, 0.0)
    found = sampling.figures(inputs, high, np.zeros_like(inputs), VREF)
    share = (1 + inputs / VREF) / 2
    expected = share * high
    left = expected - np.polyval(np.polyfit(inputs, expected, 1), inputs)
    assert found["dc_inl_uv"] == pytest.approx(left[np.argmax(np.abs(left))] * 1e6, rel=1e-9)


def test_worse_curve_picked_in_either_order():
    inputs = np.linspace(-0.3, 0.3, 5)
    small = np.array([0, 5e-6, 0, -5e-6, 0])
    large = np.array([0, -7e-6, 0, 7e-6, 0])
    for high, low in ((small, large), (large, small)):
        found = sampling.figures(inputs, high, low, VREF)
        expected = large - np.polyval(np.polyfit(inputs, large, 1), inputs)
        assert found["inl_uv"] == pytest.approx(np.max(np.abs(expected)) * 1e6, rel=1e-9)
        assert found["spread_uv"] == pytest.approx(np.ptp(expected) * 1e6, rel=1e-9)


def test_previous_level_read_with_its_sign(tmp_path):
    # an error that only follows +vref must land on the high curve
    (inputs, high, low), _, _ = sampling.read(write_case(tmp_path / "case", error=lambda u: 1e-3 + 0 * u), VDD)
    assert high == pytest.approx(np.full(13, 1e-3), abs=1e-9)
    assert low == pytest.approx(np.full(13, -1e-3), abs=1e-9)


# ------------------------------------------------------------------------------
# Bad runs
# ------------------------------------------------------------------------------

def test_level_sampled_twice_fails(capsys, tmp_path):
    doubled = LEVELS_FS.copy()
    doubled[3] = doubled[2]
    folder = write_case(tmp_path / "twice", mapped_fs=doubled)
    assert sampling.main(["--folder", str(folder), "--vdd", str(VDD)]) == 1
    assert "sampled twice" in capsys.readouterr().out


def test_lopsided_levels_fail(capsys, tmp_path):
    folder = write_case(tmp_path / "lopsided", mapped_fs=LEVELS_FS + 0.05)
    assert sampling.main(["--folder", str(folder), "--vdd", str(VDD)]) == 1
    assert "symmetric" in capsys.readouterr().out


def test_run_cut_short_fails(capsys, tmp_path):
    folder = write_case(tmp_path / "short", stop_cycle=8)
    assert sampling.main(["--folder", str(folder), "--vdd", str(VDD)]) == 1
    assert "symmetric" in capsys.readouterr().out


def test_bottom_plates_off_reference_fail(capsys, tmp_path):
    folder = write_case(tmp_path / "floating", dac=0.1)
    assert sampling.main(["--folder", str(folder), "--vdd", str(VDD)]) == 1
    assert "no reference level" in capsys.readouterr().out


def test_missing_column_fails(capsys, tmp_path):
    names = ["time", "v(p1)", "v(p2)", "v(inp_src)", "v(inn_src)", "v(xdut.xnet.botp)",
             "v(xdut.xnet.botn)", "v(xdut.xnet.topp)"]
    folder = write_case(tmp_path / "missing", columns=names)
    assert sampling.main(["--folder", str(folder), "--vdd", str(VDD)]) == 1
    assert "no column" in capsys.readouterr().out


def test_missing_gate_fails(capsys, tmp_path):
    folder = write_case(tmp_path / "nogate", columns=sampling.COLUMNS + ["v(xdut.xnet.gn)"])
    assert sampling.main(["--folder", str(folder), "--vdd", str(VDD)]) == 1
    assert "no column v(xdut.xnet.gp)" in capsys.readouterr().out


def test_garbled_file_fails(capsys, tmp_path):
    folder = write_case(tmp_path / "garbled")
    text = (folder / "int1_sample.dat").read_text().splitlines()
    text[40] = text[40].replace(" ", " x", 1)
    (folder / "int1_sample.dat").write_text("\n".join(text) + "\n")
    assert sampling.main(["--folder", str(folder), "--vdd", str(VDD)]) == 1
    assert "Error" in capsys.readouterr().out


def test_missing_release_fails(capsys, tmp_path):
    folder = write_case(tmp_path / "norelease")
    (folder / "int1_sample.info").write_text(f"period_s {PERIOD}\nvref_v {VREF}\n")
    assert sampling.main(["--folder", str(folder), "--vdd", str(VDD)]) == 1
    assert "release_s" in capsys.readouterr().out
