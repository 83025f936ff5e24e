# ==============================================================================
# make_mod_dc_case.py  writes the synthetic mod_dc waveform cases
# ==============================================================================
# The tests write these cases into a temporary folder; run the file by hand to
# look at them in tests/cases/.

import pathlib

import numpy as np

HERE = pathlib.Path(__file__).parent
PERIOD = 390.625e-9
VDD = 1.2
RELEASE_CYCLE = 19
CYCLES = 230
POINTS = 16

# pattern of mean 0.25
PATTERN = [1, 1, -1, 1, -1, 1, 1, -1]

# dout and int_rst change this long after the clock rises, as a register's do
CLOCK_TO_Q = 3e-9

# Counted from the release: 8 settling bits of +1, then 48 of -1 and 144 of +1.
# Over these 192 bits the triangular window gives 0.7448 and a rectangular one
# 0.5; a window one bit late gives 0.7552 and one bit early 0.7342.
ASYMMETRIC = [1] * 8 + [-1] * 48 + [1] * 144
HEADER = ["time", "v(clk)", "v(dout)", "v(xdut.int_rst)", "v(xdut.y1p)", "v(xdut.y1n)",
          "v(xdut.y2p)", "v(xdut.y2n)", "i(vsup)"]


def cycle_bits(cycle, sequence):
    """The bit that the output register holds through each cycle."""
    if sequence is None:
        return np.array([PATTERN[k % len(PATTERN)] for k in cycle])
    count = cycle - RELEASE_CYCLE
    return np.array([sequence[k] if 0 <= k < len(sequence) else 1 for k in count])


def waveform(invert=False, sequence=None):
    time = np.arange(CYCLES * POINTS) * PERIOD / POINTS + PERIOD / 4
    cycle = np.floor((time - PERIOD / 4) / PERIOD).astype(int)
    phase = (time - PERIOD / 4) / PERIOD - cycle
    clock = np.where(phase < 0.5, VDD, 0.0)
    late = np.floor((time - PERIOD / 4 - CLOCK_TO_Q) / PERIOD).astype(int)
    bits = cycle_bits(late, sequence) * (-1 if invert else 1)
    dout = np.where(bits > 0, VDD, 0.0)
    reset = np.where(late < RELEASE_CYCLE, VDD, 0.0)

    # y1 peaks once at -0.3 V, y2 at +0.2 V, otherwise small
    y1 = 0.05 * np.sin(2 * np.pi * cycle / 7)
    y2 = 0.04 * np.cos(2 * np.pi * cycle / 5)
    y1[(cycle == 60) & (phase > 0.3) & (phase < 0.4)] = -0.3
    y2[(cycle == 90) & (phase > 0.8) & (phase < 0.9)] = 0.2
    current = np.full_like(time, -0.5e-3)
    return np.column_stack([time, clock, dout, reset, 0.6 + y1 / 2, 0.6 - y1 / 2,
                            0.6 + y2 / 2, 0.6 - y2 / 2, current])


def write(folder, data, cut=None):
    folder.mkdir(exist_ok=True)
    lines = [" ".join(f"{name:<16}" for name in HEADER)]
    lines += [" ".join(f"{value: .8e}" for value in row) for row in data]
    text = "\n".join(lines) + "\n"
    if cut:
        text = text[:cut]
    (folder / "mod_dc.dat").write_text(text)
    (folder / "mod_dc.info").write_text(f"input_fs 0.25\nperiod_s {PERIOD:.9e}\n")


def write_all(folder):
    write(folder / "mod_dc_pattern", waveform())
    write(folder / "mod_dc_inverted", waveform(invert=True))
    write(folder / "mod_dc_asymmetric", waveform(sequence=ASYMMETRIC))
    full = (folder / "mod_dc_pattern" / "mod_dc.dat").read_text()
    write(folder / "mod_dc_truncated", waveform(), cut=len(full) // 2 + 37)


if __name__ == "__main__":
    write_all(HERE)
