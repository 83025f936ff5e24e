# ==============================================================================
# bench.py             model and whole-circuit command benches
# ==============================================================================

import argparse
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor

from measure.bitstream import DataError, read_info, read_table
from measure import sampling
from measure.estimate import run_estimate
from measure.post_dc import COLUMNS, measure
from measure.sndr import PHASES, write_bitstream
from measure.transfer import straight_line
from model import blocks
from model.blocks import ROOT, Corner, need
from model.loop import LoopParameters, dc_mean, simulate
from model.noise import report_lines
from model.tones import tone

DC_LEVEL    = 0.25
DC_CYCLES   = 200
DC_SETTLING = 8

# Two idle cycles, two in the synchroniser and sixteen counted before the
# integrators are released, and the cycle in which the release falls
RESET_CYCLES = 21

# DC transfer, plan of the datasheet's transfer section
TRANSFER_LEVELS = (-0.6, -0.3, 0.0, 0.3, 0.6)
TRANSFER_CYCLES = 60
TRANSFER_WORKERS = 5

# Liberty corner of the event-driven logic's delays, by process
LIBERTY_CORNER = {"tt": "typ", "ss": "slow", "ff": "fast"}


# ------------------------------------------------------------------------------
# Parameters from the blocks
# ------------------------------------------------------------------------------

def decibels(value):
    return 10 ** (value / 20)


def p2_width(edges, period):
    """p2 high time from the clock-generator bench, the transfer time of both integrators."""
    rise, fall = need(edges, "clk_edges", "t_p2r", "t_p2f")
    return (fall - rise) % period


def integrator1(caps, op, loop):
    """Capacitors, gain, bandwidth and slew of the first integrator.

    The loop bench's p2 loop gain is beta A at DC and crosses 0 dB at beta
    GBW, so beta comes from it and the open-loop gain, and the island
    capacitance is what beta leaves beyond Ci1, Cs1 and the top plate.
    """
    ci1p, ci1n, cs1p, cs1n, cp_top = need(caps, "int1_caps", "ci1p_pf", "ci1n_pf", "cs1p_pf", "cs1n_pf",
                                          "cp_top_ff")
    gain_db, slew = need(op, "ota1_op", "gain_db", "slew_vus")
    loop_db, crossing = need(loop, "int1_loop", "loop_gain_p2_db", "ugf_p2_mhz")
    cs1, ci1, cp_top = (cs1p + cs1n) / 2 * 1e-12, (ci1p + ci1n) / 2 * 1e-12, cp_top * 1e-15
    beta = decibels(loop_db - gain_db)
    island = ci1 / beta - ci1 - cs1 - cp_top
    if not 0 < beta < 1 or island < 0:
        raise DataError(f"integrator 1: beta {beta:.3f} from the loop and open-loop gains leaves "
                        f"{island * 1e15:.0f} fF on the island")
    return dict(cs1=cs1, ci1=ci1, cp_top=cp_top, c_island=island, gain1=decibels(gain_db),
                gbw1=crossing * 1e6 / beta, slew1=slew * 1e6)


def integrator2(caps, op, slew, loop):
    """Capacitors, gain, bandwidth and slew of the second integrator.

    a2 and b2 are the capacitor ratios; the loop applies OTA2's finite gain
    itself, so the charge-transfer figures of int2_step, which hold it
    already, would count it twice.
    """
    ci2p, ci2n, a2, b2 = need(caps, "int2_caps", "ci2p_pf", "ci2n_pf", "a2", "b2")
    ci2 = (ci2p + ci2n) / 2 * 1e-12
    (gain_db,) = need(op, "ota2_op", "gain_db")
    (rate,) = need(slew, "ota2_slew", "slew_vus")
    loop_db, crossing = need(loop, "int2_loop", "loop_gain_p2_db", "ugf_p2_mhz")
    beta = decibels(loop_db - gain_db)
    parasitic = ci2 * (1 / beta - 1 - a2 - b2)
    if not 0 < beta < 1 or parasitic < 0:
        raise DataError(f"integrator 2: beta {beta:.3f} from the loop and open-loop gains is more "
                        f"than its capacitors allow")
    return dict(a2=a2, b2=b2, cs2=a2 * ci2, ci2=ci2, cp2=parasitic, gain2=decibels(gain_db),
                gbw2=crossing * 1e6 / beta, slew2=rate * 1e6)


def noise_spectrum(corner):
    """OTA1's input-referred .noise spectrum written by its noise bench, in V^2/Hz."""
    path = corner.folder / "blocks" / "ota1_noise" / "ota1_noise_spectrum.dat"
    table = read_table(path, ["frequency", "inoise_spectrum"], least_rows=10)
    return table["frequency"], table["inoise_spectrum"] ** 2


def parameters(corner, noisy):
    """Loop parameters at the corner; noisy adds noise, offsets and capacitor mismatch.

    The transistor run has no noise and no mismatch, so the comparison with it
    takes the loop without them.
    """
    runs = [("int1_sample", False), ("clk_edges", False), ("int2_caps", noisy), ("int1_caps", noisy), ("ota1_op", False),
            ("int1_loop", False), ("ota2_op", False), ("ota2_slew", False), ("int2_loop", False)]
    if noisy:
        runs[1:1] = [("comp_offset", True)]
        runs += [("ota1_offset", True), ("ota1_noise", False)]
    found = corner.run_all(runs)

    values = dict(temperature=corner.temp, noise=noisy)
    values["t_settle"] = p2_width(found["clk_edges"], 1 / LoopParameters.rate)
    values.update(integrator1(found["int1_caps"], found["ota1_op"], found["int1_loop"]))
    values.update(integrator2(found["int2_caps"], found["ota2_op"], found["ota2_slew"], found["int2_loop"]))
    (inputs, high, low), _, _ = sampling.read(corner.folder / "blocks" / "int1_sample", corner.vdd)
    values.update(sample_inputs=inputs, sample_high=high, sample_low=low)
    if noisy:
        values["vos1"] = need(found["ota1_offset"], "ota1_offset", "vos_mv")[0] * 1e-3
        values["vos_comp"] = need(found["comp_offset"], "comp_offset", "offset_mv")[0] * 1e-3
        values["en1"] = need(found["ota1_noise"], "ota1_noise", "en_nv")[0] * 1e-9
        values["noise_frequency"], values["noise_density"] = noise_spectrum(corner)
    return LoopParameters(**values)


def parameter_lines(p):
    """The loop's parameters as figures, in the units of the datasheet."""
    figures = {
        "t_settle_ns":  p.t_settle * 1e9,
        "a1":           p.a1,
        "cp_top_ff":    p.cp_top * 1e15,
        "c_island_pf":  p.c_island * 1e12,
        "beta1":        p.beta1,
        "gain1_db":     20 * math.log10(p.gain1),
        "gbw1_mhz":     p.gbw1 * 1e-6,
        "slew1_vus":    p.slew1 * 1e-6,
        "a2":           p.a2,
        "b2":           p.b2,
        "beta2":        p.beta2,
        "gain2_db":     20 * math.log10(p.gain2),
        "gbw2_mhz":     p.gbw2 * 1e-6,
        "slew2_vus":    p.slew2 * 1e-6,
    }
    if p.noise:
        figures.update(vos1_mv=p.vos1 * 1e3, vos_comp_mv=p.vos_comp * 1e3, en1_nv=p.en1 * 1e9)
    return [f"{name} = {value:.6g}" for name, value in figures.items()]


# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------

def model_bench(corner):
    """SNDR and every noise term of the model at the corner.

    The first tone phase's bitstream is kept in the run folder for the
    spectrum plot.
    """
    loop = parameters(corner, noisy=True)
    bits, _, _ = simulate(loop, tone(PHASES[0]))
    write_bitstream(corner.folder / "model_bits.txt", bits)
    return parameter_lines(loop) + report_lines(loop)


def logic_netlist(corner, view, work):
    """The corner's netlist with sd_ctrl in the given view.

    gates keeps every kit cell on transistors. mixed puts sd_ctrl_mixed in
    its place, the idle logic event-driven, with the delays of the corner's
    Liberty.
    """
    if view == "gates":
        return corner.netlist
    text = corner.netlist.read_text()
    gates = re.compile(r"^\.subckt sd_ctrl .*?^\.ends sd_ctrl\b.*?\n", re.M | re.S | re.I)
    if len(gates.findall(text)) != 1 or text.count(".subckt sd_ctrl_mixed ") != 1:
        raise DataError(f"{corner.netlist} holds no single sd_ctrl and sd_ctrl_mixed")
    text = gates.sub("", text)
    text = text.replace(".subckt sd_ctrl_mixed ", ".subckt sd_ctrl ").replace(".ends sd_ctrl_mixed", ".ends sd_ctrl")
    try:
        timing = ROOT / "build" / "rtl" / f"sd_ctrl_mixed_{LIBERTY_CORNER[corner.process]}.param"
        text += timing.read_text()
    except KeyError:
        raise DataError(f"no Liberty corner for process {corner.process}") from None
    except OSError as error:
        raise DataError(f"{timing}: {error.strerror}") from None
    path = work / "cells_mixed.spice"
    work.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def transistor_run(corner, loop, level, cycles, view, folder="transistors"):
    """The whole modulator on transistors, benches/mod_dc.sp, in its own folder.

    Returns the deck's post figures and the input estimate over the first
    cycles after release.
    """
    work = corner.folder / folder
    netlist = logic_netlist(corner, view, work)
    parameters = {"infs": level, "cycles": RESET_CYCLES + cycles + 1}
    try:
        blocks.run_deck("benches/mod_dc.sp", work, corner.header, netlist, parameters)
    except DataError as error:
        raise DataError(f"transistor run: {error}") from None
    wave = read_table(work / "mod_dc.dat", COLUMNS)
    info = read_info(work / "mod_dc.info", ["input_fs", "period_s"])
    if info["input_fs"] != level:
        raise DataError(f"the transistor deck converts {info['input_fs']} FS, not {level}")
    estimate = run_estimate(wave, info["period_s"], corner.vdd, loop.a1_loaded, loop.vref, cycles)
    return wave, info, estimate


def dc_bench(corner, view):
    """Model first, then the transistors, at +0.25 FS, and the gap between their means."""
    loop = parameters(corner, noisy=False)
    model_mean = dc_mean(loop, DC_LEVEL, DC_CYCLES, DC_SETTLING)
    print(f"model_mean_fs = {model_mean:.6g}", flush=True)
    print(f"sd_ctrl view: {view}", flush=True)
    wave, info, estimate = transistor_run(corner, loop, DC_LEVEL, DC_CYCLES, view)
    figures = measure(wave, info, corner.vdd, DC_CYCLES, DC_SETTLING)
    figures["mean_gap_fs"] = abs(model_mean - figures["mean_fs"])
    figures["estimate_fs"] = estimate
    figures["estimate_error_fs"] = abs(estimate - DC_LEVEL)
    figures["a1_loaded"] = loop.a1_loaded
    return [f"{name} = {value:.8g}" for name, value in figures.items()]


def transfer_bench(corner):
    """Five DC inputs, each the estimate over its first cycles after release."""
    loop = parameters(corner, noisy=False)

    def point(level):
        return transistor_run(corner, loop, level, TRANSFER_CYCLES, "mixed", f"transfer/{level:+.1f}")[2]

    with ThreadPoolExecutor(TRANSFER_WORKERS) as pool:
        estimates = list(pool.map(point, TRANSFER_LEVELS))
    figures = straight_line(TRANSFER_LEVELS, estimates, loop.vref)
    table = ["input_fs estimate_fs error_fs"]
    table += [f"{level:+.2f} {estimate:.8f} {estimate - level:+.3e}"
              for level, estimate in zip(TRANSFER_LEVELS, estimates)]
    (corner.folder / "transfer.txt").write_text("\n".join(table) + "\n")
    return table + [f"{name} = {value:.6g}" for name, value in figures.items()] + [
        f"a1_loaded = {loop.a1_loaded:.6g}"]


def main(argv=None):
    parser = argparse.ArgumentParser(description="model and whole-circuit command benches")
    parser.add_argument("bench", choices=["model", "dc", "transfer"])
    parser.add_argument("--logic", choices=["mixed", "gates"], default="mixed",
                        help="sd_ctrl view of the whole-circuit run")
    args = parser.parse_args(argv)
    corner = None
    try:
        corner = Corner()
        if args.bench == "model":
            lines = model_bench(corner)
        elif args.bench == "dc":
            lines = dc_bench(corner, args.logic)
        else:
            lines = transfer_bench(corner)
    except DataError as error:
        print(f"Error: {args.bench} bench: {error}")
        return 1
    finally:
        for name, seconds in corner.log if corner else []:
            print(f"block {name}: {seconds:.1f} s", file=sys.stderr)
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
