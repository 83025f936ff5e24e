# ==============================================================================
# plots.py             datasheet plots from the bench runs
# ==============================================================================
# Reads the waveforms that `signoff sim` left under build/ and writes the PNG
# files of doc/. Run from the project root after the benches named below:
#   signoff sim signoff/modulator.toml int1_step int1_loop --corner typ,slow_hot,slow_cold,fast_cold
#   signoff sim signoff/modulator.toml model --corner slow_hot
#   signoff sim signoff/modulator.toml mod_dc --corner typ
# `python3 doc/plots.py spectrum CORNER FILE` draws one model spectrum only, and
# `python3 doc/plots.py transfer RUNS FILE` the DC transfer of make transfer.

import pathlib
import sys

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from measure.bitstream import crossings, read_table, sample, to_bits  # noqa: E402
from measure.post_dc import COLUMNS, release_time  # noqa: E402
from measure.post_step import COLUMNS as STEP_COLUMNS  # noqa: E402
from measure.sndr import TONE_BIN, power_spectrum, read_bitstream, sndr_db  # noqa: E402

RUNS = pathlib.Path("build/signoff")
OUT = pathlib.Path("doc")
PERIOD = 390.625e-9
SUPPLY = {"typ": 1.2, "slow_hot": 1.08, "slow_cold": 1.08, "fast_cold": 1.32}


def run_folder(bench, corner):
    """The newest run of a bench at a corner among the signoff sim folders."""
    found = sorted(RUNS.glob(f"modulator.sim*/spec/{bench}/{corner}"), key=lambda path: path.stat().st_mtime)
    return found[-1] if found else RUNS / f"modulator.sim.{bench}/spec/{bench}/{corner}"


# ------------------------------------------------------------------------------
# First-integrator step
# ------------------------------------------------------------------------------

def step_plot():
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 5.2), sharex=True)
    for corner in ("typ", "slow_hot", "slow_cold", "fast_cold"):
        path = run_folder("int1_step", corner) / "int1_step.dat"
        if not path.exists():
            continue
        wave = read_table(path, STEP_COLUMNS)
        time = wave["time"]
        start = crossings(time, wave["v(p2)"], SUPPLY[corner] / 2)[-1]
        y1 = wave["v(y1p)"] - wave["v(y1n)"]
        final = np.interp(start + 1e-6, time, y1)
        inside = (time >= start - 20e-9) & (time <= start + 400e-9)
        t_ns = (time[inside] - start) * 1e9
        top.plot(t_ns, y1[inside], label=corner)
        bottom.semilogy(t_ns, np.abs(y1[inside] - final) * 1e3 + 1e-6, label=corner)
    bottom.axhline(0.25, color="k", linestyle=":", label="0.1% of 0.25 V")
    bottom.axvline(180, color="k", linestyle="--")
    top.set_ylabel("y1 (V)")
    bottom.set_ylabel("|y1 - final| (mV)")
    bottom.set_xlabel("time after p2 rises (ns)")
    bottom.set_ylim(1e-3, 1e3)
    top.legend(fontsize=8)
    bottom.legend(fontsize=8)
    top.set_title("int1_step, extracted OTA1, full-scale step")
    figure.tight_layout()
    figure.savefig(OUT / "int1_step.png", dpi=90)


# ------------------------------------------------------------------------------
# Whole modulator at +0.25 FS
# ------------------------------------------------------------------------------

def dc_plot(corner="typ"):
    folder = run_folder("mod_dc", corner) / "transistors"
    wave = read_table(folder / "mod_dc.dat", COLUMNS)
    time, vdd = wave["time"], SUPPLY[corner]
    release = release_time(time, wave["v(xdut.int_rst)"], vdd)
    rises = crossings(time, wave["v(clk)"], vdd / 2)
    rises = rises[(rises > release - PERIOD / 4) & (rises + PERIOD <= time[-1])]
    bits = to_bits(sample(time, wave["v(dout)"], rises + PERIOD / 2), vdd)

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 5.2), sharex=True)
    inside = time >= release - 5 * PERIOD
    cycles = (time[inside] - release) / PERIOD
    top.plot(cycles, (wave["v(xdut.y1p)"] - wave["v(xdut.y1n)"])[inside], lw=0.6, label="y1")
    top.plot(cycles, (wave["v(xdut.y2p)"] - wave["v(xdut.y2n)"])[inside], lw=0.6, label="y2")
    top.axhline(0.4, color="k", linestyle=":")
    top.axhline(-0.4, color="k", linestyle=":")
    top.set_ylabel("integrator outputs (V)")
    top.legend(fontsize=8)
    running = np.cumsum(bits) / np.arange(1, len(bits) + 1)
    bottom.step(np.arange(len(bits)), bits, where="post", lw=0.5, label="dout")
    bottom.plot(np.arange(len(bits)), running, label="running mean")
    bottom.axhline(0.25, color="k", linestyle=":")
    bottom.set_ylabel("bit (FS)")
    bottom.set_xlabel("cycles after reset release")
    bottom.legend(fontsize=8)
    top.set_title(f"mod_dc, extracted OTA1, +0.25 FS, {corner}")
    figure.tight_layout()
    figure.savefig(OUT / "mod_dc.png", dpi=90)


# ------------------------------------------------------------------------------
# First-integrator loop gain
# ------------------------------------------------------------------------------

def loop_plot():
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 5.2), sharex=True)
    for corner in ("typ", "slow_hot", "slow_cold", "fast_cold"):
        path = run_folder("int1_loop", corner) / "int1_loop_p2.dat"
        if not path.exists():
            continue
        wave = read_table(path, ["frequency", "tdb", "tph"])
        top.semilogx(wave["frequency"], wave["tdb"], label=corner)
        bottom.semilogx(wave["frequency"], wave["tph"], label=corner)
    top.axhline(0, color="k", linestyle=":")
    bottom.axhline(-180 + 55, color="k", linestyle="--", label="55 deg margin")
    top.set_ylabel("loop gain (dB)")
    bottom.set_ylabel("phase (deg)")
    bottom.set_xlabel("frequency (Hz)")
    top.set_ylim(-40, 70)
    top.legend(fontsize=8)
    bottom.legend(fontsize=8)
    top.set_title("int1_loop, extracted OTA1, charge transfer (p2)")
    figure.tight_layout()
    figure.savefig(OUT / "int1_loop.png", dpi=90)


# ------------------------------------------------------------------------------
# Model output spectrum
# ------------------------------------------------------------------------------

def spectrum_plot(corner, out):
    bits = read_bitstream(run_folder("model", corner) / "model_bits.txt")
    rate, band_bin = 2.56e6, len(bits) // 256
    power = power_spectrum(bits * 0.5)
    frequency = np.arange(power.size) * rate / len(bits)
    figure, axis = plt.subplots(figsize=(6.4, 3.8))
    axis.semilogx(frequency[1:], 10 * np.log10(power[1:] / 0.125 + 1e-30), lw=0.5)
    axis.axvline(10e3, color="k", linestyle=":")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("power per bin (dBFS)")
    axis.set_ylim(-180, 0)
    snr = sndr_db(bits, TONE_BIN, band_bin)
    tone = TONE_BIN * rate / len(bits) / 1e3
    axis.set_title(f"model at {corner}, -6 dBFS at {tone:.2f} kHz, 2^16 points, SNDR {snr:.1f} dB", fontsize=10)
    figure.tight_layout()
    figure.savefig(out, dpi=90)


# ------------------------------------------------------------------------------
# DC transfer
# ------------------------------------------------------------------------------

def transfer_plot(runs, out):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 5.2), sharex=True)
    for corner in ("typ", "slow_hot", "slow_cold", "fast_cold"):
        path = pathlib.Path(runs) / "spec" / "transfer" / corner / "transfer.txt"
        if not path.exists():
            continue
        table = np.loadtxt(path, skiprows=1)
        inputs, estimates = table[:, 0], table[:, 1]
        line = np.polyval(np.polyfit(inputs, estimates, 1), inputs)
        top.plot(inputs, (estimates - inputs) * 0.5e6, marker="o", label=corner)
        bottom.plot(inputs, (estimates - line) * 0.5e6, marker="o", label=corner)
    bottom.axhspan(-50, 50, color="0.9", label="+-50 uV")
    top.axhline(0, color="k", linestyle=":")
    top.set_ylabel("estimate - input (uV)")
    bottom.set_ylabel("after a straight line (uV)")
    bottom.set_xlabel("input (FS)")
    bottom.set_yscale("symlog", linthresh=100)
    top.legend(fontsize=8)
    bottom.legend(fontsize=8)
    top.set_title("DC transfer, whole modulator, estimate over 60 cycles a point", fontsize=10)
    figure.tight_layout()
    figure.savefig(out, dpi=90)


if __name__ == "__main__":
    if sys.argv[1:2] == ["spectrum"]:
        spectrum_plot(sys.argv[2], sys.argv[3])
    elif sys.argv[1:2] == ["transfer"]:
        transfer_plot(sys.argv[2], sys.argv[3])
    else:
        step_plot()
        loop_plot()
        spectrum_plot("slow_hot", OUT / "model_spectrum.png")
        dc_plot()
