# elara-sigma

elara-sigma is a second-order, single-bit, fully differential switched-capacitor
delta-sigma modulator on IHP SG13G2 for a bridge and thermocouple interface. It
samples at 2.56 MHz with an oversampling ratio of 128 (a 10 kHz band), runs from
one 1.08 to 1.32 V supply between -40 and 105 C on sg13_lv devices, and has no
trim. The full scale is the ±0.5 V differential bench reference.

The loop is a Boser-Wooley structure with two delaying integrators. The first
integrator shares one 2 pF sampling capacitor between the input and the
reference and is built around a two-stage Miller OTA with a class-AB output stage
run at 1.2 V. The second integrator uses a folded-cascode OTA with
switched-capacitor common-mode feedback. A StrongARM comparator, a
non-overlapping clock generator and a small synthesised control block close the
loop.

```
            10k      p1d/p1                      p1d/p1
 vinp/vinn --/\/\-- S_in --+-- Cs1 --+--[OTA1]--+-- S --+-- Cs2 --+--[OTA2]--+--> y2
                           |         |   Ci1    |  y1   |         |   Ci2    |
 refp/refn ------- S_dac --+         |          |       +-- Cd2 --+          |
                    ^                                      ^               [COMP] <- p1
                    |                ibias -> [BIAS] -> ib1, ib2, vcmo, vcmi   | q
 clk -> [CLKGEN] -> p1 p1d p2 p2d                                              v
                    +--------------- dac_hi, dac_lo, int_rst ------------- [SD_CTRL] -> dout
```

## 1. Results

OTA1, with both of its common-mode loops, is drawn (layout/ota1.py) and
every bench that instantiates it simulates its extraction; the other blocks
are simulated from their schematics with estimated wire loads. The model
rows come from the behavioural model of the loop (model/), whose parameters
are block simulations at the same corner through the same netlists. The
logic rows come from the control block's RTL and from its layout routed by
the stock OpenROAD flow. Every figure below comes from the whole CI run of
commit f497e39 (`bash .ci/run` in a clean clone with an empty HOME, both
configurations, 29.9 minutes on 8 cores) at the four sign-off corners
unless the row names fewer; the CI runs of commits 84bdcc0 and 7661502
gave the same figure for every row.
Rows marked (schematic) read OTA1's schematic sub-blocks, because a bench
cannot probe a device of the flat extraction. The common-mode loop benches
break OTA1's two loops in ota1_open, the same extraction with both loops
ending on ports (layout/break_loops.py). Locked rows carry the
specification's limits, and the other rows are the project's own.
signoff/modulator.toml and the locked limits hold 63 rows (20 locked, two
of them stretch rows, and 43 the project's own), and signoff/ota1.toml
holds the drawn OTA1's locked row and three rows of the project's own. The
table gives every row with its worst figure (for a window, the range over
the corners), where it occurs, and the netlist that made it. The offset
rows give the larger side of |mean| + 3 sigma.

| Row | Limit | Figure | Where | Bench | Netlist |
|-----|-------|--------|-------|-------|---------|
| int1_settle (locked) | at most 180 ns | 152.9 ns | slow_hot | int1_step | extracted OTA1, other blocks schematic |
| ota1_pm (locked) | at least 55 deg | 71.0 deg | slow_hot | int1_loop | extracted OTA1, other blocks schematic |
| ota1_pm_drawn (locked, signoff/ota1.toml) | at least 55 deg | 70.3 deg | slow_hot | OTA1 alone with its feedback capacitors (ota1_drawn_loop) | extracted OTA1 alone |
| ota1_offset (locked) | at most 6 mV | 1.12 mV | typ, 30 samples | ota1_offset | extracted OTA1 |
| ota1_offset_stretch (stretch) | at most 3 mV | 1.12 mV | typ, 30 samples | ota1_offset | extracted OTA1 |
| ota1_cmfb_pm (locked) | at least 45 deg | 63.5 deg | fast_cold | ota1_cm_loop | extracted OTA1 (ota1_open), other blocks schematic |
| ota2_pm (locked) | at least 55 deg | 64.3 deg | slow_cold | int2_loop | schematic |
| ota2_cmfb_pm (locked) | at least 45 deg | 67.7 deg | slow_hot | ota2_cm_loop | schematic |
| mod_mean_typ (locked) | at most 0.02 FS | 0.0002 FS | typ | mod_dc | extracted OTA1, other blocks schematic |
| mod_mean (locked) | at most 0.03 FS | 0.0002 FS | typ, slow_hot, fast_cold | mod_dc | extracted OTA1, other blocks schematic |
| int1_swing (locked) | at most 0.4 V | 0.312 V | slow_hot | mod_dc | extracted OTA1, other blocks schematic |
| int2_swing (locked) | at most 0.4 V | 0.222 V | slow_cold | mod_dc | extracted OTA1, other blocks schematic |
| power (locked) | at most 1.2 mW | 0.396 mW | typ | mod_dc | extracted OTA1, other blocks schematic |
| model_sndr (locked) | at least 80 dB | 81.91 dB | fast_cold | model | model, parameters from the extracted OTA1 and the other schematics |
| model_sndr_stretch (stretch) | at least 86 dB | 81.91 dB, missed | fast_cold | model | model, parameters from the extracted OTA1 and the other schematics |
| model_agreement (locked) | at most 0.01 FS | 0.0002 FS | typ, slow_hot, fast_cold | mod_dc | model against the transistor run above |
| logic_bench (locked) | 0 failures | 0 | RTL | logic_bench | RTL in Icarus |
| logic_reset (locked) | 0 unknown outputs | 0 | RTL | logic_bench | RTL in Icarus |
| logic_route (locked) | 0 violations | 0 | routed layout | logic_flow | routed sd_ctrl, OpenROAD flow |
| logic_setup (locked) | at least 0 ns | 0.44 ns | slow Liberty, 5% derate | logic_flow | routed sd_ctrl, OpenROAD flow |
| logic_hold (locked) | at least 0 ns | 0.127 ns | fast Liberty, 5% derate | logic_flow | routed sd_ctrl, OpenROAD flow |
| int1_sum_dip | at most 0.2 V | 0.126 V | typ | int1_step | extracted OTA1, other blocks schematic |
| int1_sample_spread | at most 250 uV | 27.8 uV | slow_cold | int1_sample | extracted OTA1, other blocks schematic |
| int1_gate_stress | at most 1.6 V | 1.535 V | fast_cold | int1_sample | extracted OTA1, other blocks schematic |
| int1_gate_off | at least 1 ns | 2.57 ns | fast_cold | int1_sample | extracted OTA1, other blocks schematic |
| int1_reset_tail | at least 50 mV | 140 mV | slow_hot | int1_reset | schematic, OTA1 from its sub-blocks |
| int1_reset_sum | at most 10 mV | 6.04 mV | slow_hot | int1_reset | schematic, OTA1 from its sub-blocks |
| int1_loop_op | at most 10 mV | 1.7e-13 mV | slow_hot | int1_loop | extracted OTA1, other blocks schematic |
| ota1_sat | at least 50 mV | 90.1 mV | slow_hot | ota1_op | OTA1 schematic sub-blocks |
| ota1_iq | 15.5 to 55.6 uA | 25.3 to 28.6 uA | all corners | ota1_op | OTA1 schematic sub-blocks |
| ota1_gain | at least 60 dB | 62.7 dB | slow_hot | ota1_op | extracted OTA1 |
| ota1_gbw | 18 to 22 MHz | 21.2 MHz | typ | ota1_op | extracted OTA1 |
| ota1_slew | at least 10 V/us | 11.7 V/us | slow_cold | ota1_op | extracted OTA1 |
| ota1_supply | at most 250 uA | 235 uA | fast_cold | ota1_op | extracted OTA1 |
| ota1_noise | at most 11 nV/rtHz | 10.8 nV/rtHz | slow_hot | ota1_noise | extracted OTA1 |
| ota1_flicker | at most 90 nV/rtHz | 80.1 nV/rtHz | slow_hot | ota1_noise | extracted OTA1 |
| ota1_rppd_noise | 0.9 to 1.1 | 1.00 | typ | ota1_noise | extracted OTA1 |
| ota1_cm_swing | at most 20 mV | 14.2 mV | fast_cold | ota1_cm_swing | extracted OTA1 (ota1_open), other blocks schematic |
| ota1_cm_swing_gain | at least 20 dB | 20.25 dB | slow_hot | ota1_cm_swing | extracted OTA1 (ota1_open), other blocks schematic |
| ota1_tie_distance (signoff/ota1.toml) | at most 20 um | 16.0 um | layout | kit_rules | drawn layout |
| ota1_wide_space, ota1_wide_space_margin (signoff/ota1.toml) | 0 breaks, margin at least 0 | 0, 0.16 um | layout | kit_rules | drawn layout |
| comp_delay | at most 20 ns | 2.30 ns | slow_cold | comp_delay | schematic |
| comp_sign | right sign, 1 | 1 | all corners | comp_delay | schematic |
| comp_memory | 1 mV decided right after +-0.4 V | 1 | all corners | comp_delay | schematic |
| comp_power | at most 20 uW | 0.42 uW | fast_cold | comp_delay | schematic |
| clk_nonoverlap | at least 2 ns | 2.84 ns | fast_cold | clk_edges | schematic |
| clk_nonoverlap_max | at most 8 ns | 5.41 ns | slow_cold | clk_edges | schematic |
| clk_bottom_plate | at least 0.5 ns | 1.10 ns | fast_cold | clk_edges | schematic |
| clk_edge | at most 1 ns | 0.434 ns | slow_hot | clk_edges | schematic |
| clk_power | at most 30 uW | 14.9 uW | fast_cold | clk_edges | schematic |
| bias_sat | at least 50 mV | 112 mV | slow_hot | bias_op | schematic |
| bias_vcmi | 0.25 to 0.35 V | 0.281 to 0.310 V | all corners | bias_op | schematic |
| bias_ib1 | 9 to 11 uA | 9.65 to 10.03 uA | all corners | bias_op | schematic |
| bias_ib2 | 9 to 11 uA | 9.65 to 10.03 uA | all corners | bias_op | schematic |
| bias_start | 9 to 11 uA | 9.65 to 10.03 uA | all corners | bias_op | schematic |
| bias_power | at most 80 uW | 61.8 uW | fast_cold | bias_op | schematic |
| int2_loop_op | at most 10 mV | 5.6e-14 mV | typ | int2_loop | extracted OTA1, other blocks schematic |
| ota2_cm_split | at most 1 mV | 9.4e-6 mV | typ | ota2_cm_loop | extracted OTA1, other blocks schematic |
| ota2_sat | at least 50 mV | 90.8 mV | slow_hot | ota2_op | schematic |
| ota2_supply | at most 100 uA | 47.0 uA | fast_cold | ota2_op | schematic |
| ota2_gain | at least 48 dB | 51.5 dB | slow_hot | ota2_op | schematic |
| int2_a2 | 0.49 to 0.51 | 0.4991 to 0.5004 | all corners | int2_step | extracted OTA1, other blocks schematic |
| int2_b2 | 0.245 to 0.255 | 0.2502 to 0.2510 | all corners | int2_step | extracted OTA1, other blocks schematic |
| int2_settle | at most 0.5 % | 0.0661 % | slow_cold | int2_step | extracted OTA1, other blocks schematic |
| int2_kick | at least -200 mV | -122 mV | fast_cold | int2_step | extracted OTA1, other blocks schematic |
| int2_cm_return | -10 to 10 mV | 0.25 mV | slow_hot | int2_cm | schematic |

The model's SNDR at each corner, the mean of four tone phases of 2^16
points with a -6 dBFS tone at 2.62 kHz, is 82.52 dB at typ, 82.09 dB at
slow_hot, 81.95 dB at slow_cold and 81.91 dB at fast_cold (model bench, the
same CI run). Each sample in the model carries the error with which Cs1
holds the input, from int1_sample at the same corner, whose residue after a
straight line is 5.7 to 27.8 uV peak-to-peak over the corners. Each noise
term beside its budget line and every parameter of the model are in the
datasheet, sections 6 and 9; the input sampling line exceeds its budget at
slow_hot and slow_cold (signoff/pending, sampling_budget) while the sum
stays within 80 dB.

The whole-circuit run, mod_dc, converts +0.25 FS for 200 cycles after the
18-edge reset hold, after the block simulations and the model at the same
corner, with the idle logic of sd_ctrl event-driven (section 5). Its
figures at each corner come from the same CI run, where each corner ran on
one thread beside the short benches. The mean error is |sinc2 mean - 0.25|,
the gap is |model mean - transistor mean|, the estimate is the input that
the bits and the first integrator account for (u = Vref mean(v) +
(y1(N) - y1(0))/(a1 N), measure/estimate.py), and the peaks are the
continuous maxima of the differential integrator outputs. The run time is
the whole command, block simulations included.

| Corner | Sinc2 mean | Mean error | Model mean | Gap | Estimate | int1 peak | int2 peak | Power | Run time |
|--------|-----------|------------|------------|-----|----------|-----------|-----------|-------|----------|
| typ | 0.2502 | 0.0002 FS | 0.2500 | 0.0002 FS | 0.24991 | 0.307 V | 0.203 V | 0.396 mW | 25.0 min |
| slow_hot | 0.2498 | 0.0002 FS | 0.2500 | 0.0002 FS | 0.24985 | 0.312 V | 0.211 V | 0.347 mW | 24.6 min |
| slow_cold | 0.2500 | 0.0000 FS | 0.2500 | 0.0000 FS | 0.24986 | 0.286 V | 0.222 V | 0.324 mW | 25.5 min |
| fast_cold | 0.2502 | 0.0002 FS | 0.2500 | 0.0002 FS | 0.24993 | 0.302 V | 0.195 V | 0.453 mW | 25.7 min |

The same deck with every kit cell of sd_ctrl on transistors (`make
typ-gates`, a separate run of commit 7f47b3c at typ beside the mixed run)
gave the estimate 0.2498620 FS against the mixed run's 0.2498634 FS, 1.4e-6
FS apart, while the sinc2 means (0.2500 and 0.2502) differ by the
resolution of a 200-cycle mean because the bitstreams part after release.
The DC transfer (`make transfer`, a separate run of commit f497e39) gives
at typ an offset of -36 uV, a gain error of -4.1e-4 and a residual after a
straight line of 34 uV, and at slow_cold +3 uV, -9.5e-4 and 44 uV, both
within the 50 uV goal (datasheet, section 9); slow_hot and fast_cold were
not run.


## 2. Tools

The project needs `signoff`, the sign-off command installed on the build
machine, which runs every bench at every corner and holds each figure to its
limit. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is listed in signoff/pending.

It also needs ngspice with the IHP SG13G2 models and KLayout technology
under `$PDK_ROOT`, KLayout, Magic and Netgen (which `signoff extract` runs),
Yosys with read_slang, OpenROAD with the stock OpenROAD flow scripts at
`$FLOW_HOME` (the logic_flow bench), Icarus Verilog, GNU make and Python 3
with the packages in requirements.txt (numpy, pytest, klayout, matplotlib).

## 3. Use

Set up and run the behavioural model at the typical corner, the quick look
at the whole loop:

    python3 -m pip install -r requirements.txt
    make model

`make model` runs the model bench: the block simulations that give the
model its parameters (through the extracted OTA1 and the other
schematics), then four tone phases of the loop. It takes about two minutes
on two threads, prints model.sndr_db with each noise term beside its budget
line, and draws the output spectrum into build/model_spectrum_typ.png.

Run the whole modulator on transistors at the typical corner:

    make typ

`make typ` runs mod_dc: the same block simulations and the model's DC
mean, then the 222-cycle transistor run with the idle logic of sd_ctrl
event-driven, which takes about 25 minutes on one thread and prints
nothing until it ends. It says so when it starts.
Its figures print at the end and stay in
build/signoff/modulator.sim.mod_dc/spec/table.md, with the transistor
run's ngspice log in
build/signoff/modulator.sim.mod_dc/spec/mod_dc/typ/transistors/run.log. A
block bench gives a quick first look in about a minute, for example

    signoff sim signoff/modulator.toml int1_step --corner typ

Run the DC transfer at typ and slow_cold, or at the corners given:

    make transfer
    make transfer TRANSFER_CORNERS=typ,slow_hot,slow_cold,fast_cold

It runs the mod_dc deck at -0.6, -0.3, 0, +0.3 and +0.6 FS for 60 cycles
after release, five runs side by side a corner, prints offset, gain error
and the residual after a straight line in FS and uV, and draws
doc/transfer.png. Its figures stay in build/transfer/spec/table.md. The same
run with every kit cell of sd_ctrl on transistors (49 minutes at typ in a
run of commit 7f47b3c, before the input switches were boosted) is

    make typ-gates

Draw and extract OTA1:

    make layout

It writes build/layout/ota1.gds, Magic's extraction
build/extracted/ota1.spice, the signed-off netlist
build/extracted/ota1_merged.spice (the extraction with its parallel fingers
merged) and build/extracted/ota1_open.spice (the same with both
common-mode loops ending on ports), and redraws doc/ota1_layout.png. None of
these except the plot is committed. `signoff run signoff/ota1.toml` signs off the drawn block on its
own: DRC, LVS, extraction, its phase margin and the two kit rules that
layout/kit_rules.py measures.

Route the control block with the stock OpenROAD flow (`$FLOW_HOME`):

    make flow

It writes build/flow and prints the router's violations and the setup and
hold slack of the slow and fast corners.

Run the tests:

    make test

The whole sign-off, as CI runs it, is `bash .ci/run`.

## 4. Layout of the repository

The folders below hold the design and its verification.

| Folder    | Contents                                              |
|-----------|-------------------------------------------------------|
| ip/       | SPICE subcircuits, one block a file                   |
| layout/   | OTA1 layout, finger merge, loop opening, kit rules    |
| rtl/      | sd_ctrl in SystemVerilog and its testbench             |
| flow/     | Yosys synthesis, netlist writers (kit cells and mixed view), OpenROAD flow of sd_ctrl, configurations outside CI |
| benches/  | ngspice testbenches                                   |
| model/    | behavioural model of the loop, model, mod_dc and transfer command benches |
| measure/  | post-processing of the bench runs: bitstream, sinc2 mean, input estimate, transfer fit, SNDR, settling |
| signoff/  | sign-off configuration, locked limits, pending list   |
| tests/    | pytest tests, test cases and planted faults           |
| doc/      | datasheet, design review table, design notes          |

## 5. Run times

mod_dc runs its 222 cycles (two idle, 18 held in reset, 200 converting, a
little spare) with second-order gear, reltol 1e-4, KLU, a 5 ns maximum step,
2 fF and 1 Tohm on every node, the same at every corner. The idle part of sd_ctrl
(the synchroniser, the counter and their gates) runs in ngspice's
event-driven simulator, written from the same Yosys netlist by
flow/json_to_mixed.py; every kit cell that drives a pin of sd_ctrl, reads
clk, q or p2d, or is a latch stays on transistors, and with the reset path
behind its clock gate no bridge sees an edge while the loop converts. Any
XSPICE instance makes ngspice lower trtol from 7 to 1 for the whole
circuit, which nearly doubled the accepted points; mod_dc.sp keeps 7 with
`set xtrtol=7` (design notes, section 38). The boosted gates of the input
switches add about 18% accepted points (design notes, section 43). Before
the transistor run, the block simulations that the model needs take about
1.5 minutes on two threads. In the CI run of commit f497e39 the transistor
runs took 23.1 to 24.1 minutes on one thread each beside the short
benches, and the whole mod_dc command 24.6 to 25.7 minutes; in the CI run
of commit 5b6bd4e, the same deck on the same machine, each command took
about 51 minutes, so mod_dc has 77 minutes, 1.5 times that. The same deck
before the boosted switches, with every kit cell on transistors, took
49.1 minutes at typ in a separate run (`make typ-gates`, commit 7f47b3c),
2.4 times as long as the mixed run beside it, and the first cut's runs at
trap integration were not tried again.

The model bench takes about 2 minutes a corner. The logic_flow bench runs
sd_ctrl through the OpenROAD flow in about 80 s on one thread.

The whole of CI (build, layout and extraction, tests, and both sign-offs
with their planted faults) runs the four mod_dc corners in parallel with the
short benches, and then the faults, two cores each. Its run of commit
f497e39 in a clean clone with an empty HOME took 29.9 minutes (1794 s) on
8 cores and 147 core-minutes of CPU time (user and system time of the
whole process tree, from /usr/bin/time), about 100 of them the four mod_dc
commands on one thread each. The same way, the run of commit 84bdcc0 took
31.8 minutes (1907 s) on 8 cores and 155 core-minutes, and the last CI
run, of commit 7661502, 36.3 minutes (2179 s) on 8 cores and 177
core-minutes, with the mod_dc commands at 31.3 to 32.1 minutes. On two
cores that work needs at least 74 to 89 minutes, within the 120 minutes
that CI allows; but the same deck's time has moved by a
factor of two from one run to another on this machine (25 and 51 minutes
a mod_dc command), and with the mod_dc commands at the slower pace two
cores would need at least 125 minutes (signoff/pending, ci_time). .ci/run prints its wall time on
its last line.

## 6. Open items

signoff/pending lists every row and part that is not met or not built, and
CI prints it. Every row of both configurations is met in the CI run of
section 1, and both end SIGNOFF PASS. The project's goals beyond the
specification that are not met are listed: the DC transfer's residual,
within its goal at typ and slow_cold but not yet run at slow_hot and
fast_cold (transfer_inl), the noise budget's input sampling line, above its
budget at slow_hot and slow_cold (sampling_budget), the comparator and
clock-generator benches that still hold stand-ins, and the drawn loop's
1 ohm switches. The stretch row model_sndr_stretch (81.91 dB against 86 dB)
is missed, printed and gates nothing: 86 dB is out of reach for this loop
with 2 pF, chopped or not, because kT/C of 2 pF alone limits the SNDR to
85.8 dB at 105 C and quantization alone to 84.6 to 84.9 dB. The list also
holds the CI time on two cores (ci_time), the crossing runs outside CI
(`make crossings`, doc/crossings.md), which miss rows of the bias block and
OTA2 there, the extraction's floating resistor bodies, and what was found
in files that the project does not edit.

The other documents are doc/datasheet.rst, doc/design_review.rst (the plan
review with the bench that covers each case), doc/design_notes.rst (each
design failure met, its cause and its fix) and doc/changes.md, written by
`make changes` outside CI, which sets OTA1 beside the reference design's
choices at 1.2 V. doc/plots.py writes the plots of the datasheet from the
bench runs.
