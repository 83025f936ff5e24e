# ==============================================================================
# make_int1_step_case.py  writes synthetic int1_step waveform cases
# ==============================================================================
# The tests write these cases into a temporary folder; run the file by hand to
# look at them in tests/cases/.

import pathlib

import numpy as np

HERE = pathlib.Path(__file__).parent
VDD = 1.2
START = 800e-9
TAU = 15e-9
HEADER = ["time", "v(p2)", "v(y1p)", "v(y1n)", "v(xdut.sump)", "v(xdut.sumn)", "v(vcmi)"]


def waveform(hold=1.2e-6, dip_p=-0.12, dip_n=0.0):
    time = np.arange(0, START + hold, 0.1e-9)
    p2 = np.where((time > 400e-9) & (time < 600e-9), VDD, 0.0)
    p2 = np.where(time >= START, VDD, p2)
    y1 = np.where(time < START, 0.0, 0.25 * (1 - np.exp(-(time - START) / TAU)))
    kick = (time >= START) & (time < START + 10e-9)
    vcmi = np.full_like(time, 0.3)
    sump = vcmi + np.where(kick, dip_p, 0.0)
    sumn = vcmi + np.where(kick, dip_n, 0.0)
    return np.column_stack([time, p2, 0.6 + y1 / 2, 0.6 - y1 / 2, sump, sumn, vcmi])


def write(folder, data):
    folder.mkdir(exist_ok=True)
    lines = [" ".join(f"{name:<16}" for name in HEADER)]
    lines += [" ".join(f"{value: .9e}" for value in row) for row in data]
    (folder / "int1_step.dat").write_text("\n".join(lines) + "\n")
    (folder / "int1_step.info").write_text("period_s 3.90625e-07\n")


def write_all(folder):
    write(folder / "int1_step_rc", waveform())
    write(folder / "int1_step_short", waveform(hold=0.5e-6))
    write(folder / "int1_step_deep_p", waveform(dip_p=-0.15, dip_n=-0.05))
    write(folder / "int1_step_deep_n", waveform(dip_p=-0.05, dip_n=-0.15))


if __name__ == "__main__":
    write_all(HERE)
