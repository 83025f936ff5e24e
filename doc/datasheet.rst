.. ==============================================================================
.. datasheet.rst        elara-sigma modulator datasheet
.. ==============================================================================

=====================================
elara-sigma second-order modulator
=====================================

1. Description
==============

elara-sigma is a second-order, single-bit, fully differential
switched-capacitor delta-sigma modulator on IHP SG13G2 for bridge and
thermocouple sensors. It samples at 2.56 MHz with an oversampling ratio of
128, which gives a 10 kHz signal band. The loop has two delaying integrators
with distributed feedback (Boser-Wooley). The first integrator shares one
2 pF sampling capacitor between the input and the reference, so its DC
transfer does not depend on a capacitor ratio. Its OTA is a two-stage Miller
amplifier with a cross-driven class-AB output stage and two
differential-pair common-mode loops, run at 1.2 V on sg13_lv devices. The
second integrator uses a folded-cascode OTA with switched-capacitor
common-mode feedback. A StrongARM comparator with an SR latch, a
non-overlapping clock generator with delayed phases, and a synthesised
control block complete the loop. The channel has no trim.

This edition describes the whole design: the four sign-off corners closed,
OTA1 drawn, the behavioural model of the loop with its parameters taken
from block simulations, and the control block routed by the stock OpenROAD
flow. OTA1 with both of its common-mode loops is simulated from its
extracted layout in every bench that instantiates it, and every other block
from its schematic with estimated wire loads. Each figure names the bench
that made it and whether it comes from the extraction, the schematic, the
model or the logic.

2. Operating conditions
=======================

The modulator is specified over the conditions below.

=====================  ==============================================
Supply                 1.08 to 1.32 V, one supply (vdd)
Temperature            -40 to 105 C
Clock                  2.56 MHz, 50% duty (period 390.625 ns)
Reference              refp 0.85 V, refn 0.35 V (0.5 V differential)
Input                  through 10 kohm per side, common mode 0.6 V
Full scale             +-0.5 V differential
Bias                   10 uA into ibias from a source on vdd
=====================  ==============================================

The sign-off corners are typ (tt, 1.2 V, 27 C), slow_hot (ss, 1.08 V, 105 C),
slow_cold (ss, 1.08 V, -40 C) and fast_cold (ff, 1.32 V, -40 C), with
resistors and capacitors at their worst case at the slow corners and best
case at the fast one.

3. Pins
=======

The top-level subcircuit is modulator in ip/modulator.spice.

========  =========  =====================================================
Pin       Direction  Function
========  =========  =====================================================
vinp      in         positive input
vinn      in         negative input
refp      in         positive reference, 0.85 V
refn      in         negative reference, 0.35 V
clk       in         2.56 MHz clock
rst_n     in         reset, active low; the integrators are held for 18
                     rising clock edges after it rises (two in the
                     synchroniser, sixteen counted)
ibias     in         10 uA bias current
dout      out        bitstream, 1 for a positive decision, registered on
                     the rising clock edge
vdd, vss  supply     1.2 V supply and ground
========  =========  =====================================================

4. Loop and capacitors
======================

The loop coefficients below give the noise transfer function (1 - z^-1)^2.

=========  ===========================  =================================
Item       Value                        Reason
=========  ===========================  =================================
Cs1        2 pF per side, cap_cmim      kT/C about a quarter of the noise
Ci1        8 pF per side, 4 Cs1 units   a1 = 0.25
Cs2, Ci2   0.5 pF, 1 pF per side        a2 = 0.5
Cd2        0.25 pF per side             b2 = Cd2/Ci2 = 2 a1 a2 = 0.25
=========  ===========================  =================================

The clock generator makes p1 and p2 with their delayed copies p1d and p2d.
The comparator decides at the rise of p1 and its latch holds the decision
until the next p1. Charge moves into both integrators in p2.

The input switches of the first integrator are transmission gates (8 um
NMOS, 16 um PMOS) whose gates come from a clock booster (clkboost) instead
of p1d and p1db. The booster follows p1d to the rails and about 3 ns later
steps the NMOS gate up and the PMOS gate down by about 0.15 vdd through a
capacitor, so that near the 0.6 V input common mode both devices stay well
on at 1.08 V and -40 C, where a gate driven from the rails is nearly off.
The step is taken back as p1d falls. Because it scales with the supply,
the largest voltage across a device stays under the kit's 1.6 V at
1.32 V. The reset ties
both summing nodes of each integrator to vcmi, shorts the two summing nodes
together and shorts the two outputs, with nothing across an integrating
capacitor.

5. Performance
==============

The table gives the worst figure of each row over the corners typ,
slow_hot, slow_cold and fast_cold, from the run named under it. Rows marked
locked carry the specification's limits. In the netlist column, extracted
means the extracted OTA1 with every other block from its schematic,
schematic means schematics only (three rows read OTA1's schematic
sub-blocks, because a bench cannot probe a device of the flat extraction),
model means the behavioural model with parameters from block simulations
of the extracted OTA1 and the other schematics, and RTL and routed mean the
control block's SystemVerilog and its routed layout. The mod_dc rows come
from the 222-cycle whole-circuit run at +0.25 FS, whose figures at each
corner are in section 9. The common-mode loop rows break the loops in
ota1_open, the extraction with both loops ending on ports.

====================================  ===============  ============  ============  ==============  ===================
Row                                   Limit            Figure        Where         Bench           Netlist
====================================  ===============  ============  ============  ==============  ===================
mod_mean_typ (locked)                 <= 0.02 FS       0.0002 FS     typ           mod_dc          extracted
mod_mean (locked)                     <= 0.03 FS       0.0002 FS     typ           mod_dc          extracted
int1_swing (locked)                   <= 0.4 V         0.312 V       slow_hot      mod_dc          extracted
int2_swing (locked)                   <= 0.4 V         0.222 V       slow_cold     mod_dc          extracted
power (locked)                        <= 1.2 mW        0.396 mW      typ           mod_dc          extracted
model_agreement (locked)              <= 0.01 FS       0.0002 FS     typ           mod_dc          model, extracted
model_sndr (locked)                   >= 80 dB         81.91 dB      fast_cold     model           model
model_sndr_stretch (stretch, missed)  >= 86 dB         81.91 dB      fast_cold     model           model
int1_settle (locked)                  <= 180 ns        152.9 ns      slow_hot      int1_step       extracted
ota1_pm (locked)                      >= 55 deg        71.0 deg      slow_hot      int1_loop       extracted
ota1_cmfb_pm (locked)                 >= 45 deg        63.5 deg      fast_cold     ota1_cm_loop    extracted
ota1_offset (locked)                  <= 6 mV          1.12 mV       typ, 30       ota1_offset     extracted
ota2_pm (locked)                      >= 55 deg        64.3 deg      slow_cold     int2_loop       schematic
ota2_cmfb_pm (locked)                 >= 45 deg        67.7 deg      slow_hot      ota2_cm_loop    schematic
logic_bench (locked)                  0 failures       0             RTL           logic_bench     RTL
logic_reset (locked)                  0 unknown        0             RTL           logic_bench     RTL
logic_route (locked)                  0 violations     0             routed        logic_flow      routed
logic_setup (locked)                  >= 0 ns          0.44 ns       slow Liberty  logic_flow      routed
logic_hold (locked)                   >= 0 ns          0.127 ns      fast Liberty  logic_flow      routed
ota1_gbw                              18 to 22 MHz     21.2 MHz      typ           ota1_op         extracted
ota1_gain                             >= 60 dB         62.7 dB       slow_hot      ota1_op         extracted
ota1_slew                             >= 10 V/us       11.7 V/us     slow_cold     ota1_op         extracted
ota1_iq                               15.5 to 55.6 uA  25.3-28.6 uA  all           ota1_op         schematic
ota1_supply                           <= 250 uA        235 uA        fast_cold     ota1_op         extracted
ota1_noise                            <= 11 nV/rtHz    10.8 nV/rtHz  slow_hot      ota1_noise      extracted
ota1_flicker                          <= 90 nV/rtHz    80.1 nV/rtHz  slow_hot      ota1_noise      extracted
ota1_cm_swing                         <= 20 mV         14.2 mV       fast_cold     ota1_cm_swing   extracted
ota1_cm_swing_gain                    >= 20 dB         20.25 dB      slow_hot      ota1_cm_swing   extracted
int1_reset_sum                        <= 10 mV         6.04 mV       slow_hot      int1_reset      schematic
int1_sum_dip                          <= 0.2 V         0.126 V       typ           int1_step       extracted
int1_sample_spread                    <= 250 uV        27.8 uV       slow_cold     int1_sample     extracted
int1_gate_stress                      <= 1.6 V         1.535 V       fast_cold     int1_sample     extracted
int1_gate_off                         >= 1 ns          2.57 ns       fast_cold     int1_sample     extracted
ota2_gain                             >= 48 dB         51.5 dB       slow_hot      ota2_op         schematic
int2_b2                               0.245 to 0.255   0.2510        fast_cold     int2_step       extracted
int2_cm_return                        +-10 mV          0.25 mV       slow_hot      int2_cm         schematic
bias_vcmi                             0.25 to 0.35 V   0.281 V       fast_cold     bias_op         schematic
comp_delay                            <= 20 ns         2.30 ns       slow_cold     comp_delay      schematic
comp_memory                           decided right    1             all           comp_delay      schematic
clk_nonoverlap                        >= 2 ns          2.84 ns       fast_cold     clk_edges       schematic
====================================  ===============  ============  ============  ==============  ===================

Every figure comes from the whole CI run of commit f497e39 (both
configurations, in a clean clone with an empty HOME). OTA1's benches take
their bias from the bias block, and int2_step, int2_loop and ota2_cm_loop
drive the second integrator from the first, with the extracted OTA1.

The offset row is the larger side of \|mean\| + 3 sigma of 30 fixed-seed
samples at typ, which also meets the 3 mV stretch row. With the bias block
in the bench the samples are a new draw (design notes, section 40). The noise figures are the
thermal plateau and the density at 1 kHz of OTA1 alone from .noise, an
estimate. The loop
rows report the lowest margin of p1, p2 and reset on the product integrator
networks. At the crossings outside CI (doc/crossings.md, `make crossings`
of commit 31a11e4) the lowest OTA1 margin is 58.0 degrees in p1 at ff,
105 C, 1.08 V; int1_sample's spread is at most 59.7 uV (fast_passives_slow),
its stress at most 1.536 V (slow_passives_fast) and its off time at least
2.69 ns (fast_hot_low). The logic slacks are the
worst of the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty
with a 5% derate (section 10). int1_sample drives the first integrator
through the 10 kohm source and 1 pF pad per side, with the clock
generator, the booster and the kit's DAC gating cells, and reads what Cs1
holds at the p1d fall for 13 inputs from -0.6 to +0.6 FS after either DAC
level; its spread row is the residue after a straight line, the
stress row the largest voltage across a device of the input switches or
the booster, and the off row the time from both switch gates off to p2
rising. The first-integrator step and its loop gain
in p2 at the four corners are shown below.

.. image:: int1_step.png

.. image:: int1_loop.png

6. Noise budget
===============

The model bench prints every in-band noise term, referred to the input for
a -6 dBFS tone (signal power 31.25 mV^2), beside its budget line. The table
gives them at the four corners from the CI run of commit 84bdcc0 (the same
block figures as that of f497e39). The OTA1 lines use the extracted OTA1's .noise
spectrum and are estimates, because ngspice has no periodic noise analysis.
The budget lines, set at slow_hot, add up to 3.125e-10 V^2, the binding
80 dB.

==================================================  ==========  =========  =========  =========  =========
Source (V^2 in band)                                Budget      typ        slow_hot   slow_cold  fast_cold
==================================================  ==========  =========  =========  =========  =========
Quantization, ideal loop, eight tone phases         1.12e-10    1.08e-10   1.08e-10   1.08e-10   1.08e-10
kT/C, 4kT/Cs1 over OSR                              8.2e-11     6.46e-11   7.40e-11   4.57e-11   5.58e-11
OTA1 thermal, en^2 (pi/2) beta GBW                  2.2e-11     1.04e-11   1.17e-11   1.01e-11   0.97e-11
(1 + Cp_top/Cs1)^2 / OSR
OTA1 flicker, 39 Hz to 10 kHz                       4.5e-11     2.54e-11   3.49e-11   2.07e-11   1.82e-11
Integrator 2, comparator, settling and gain         1.5e-11     0.07e-11   0.21e-11   -0.82e-11  1.02e-11
Input sampling, bend of int1_sample's curves        1.0e-11     0.96e-11   1.73e-11   4.23e-11   0.23e-11
Margin                                              2.6e-11
Sum                                                 3.125e-10   2.19e-10   2.48e-10   2.19e-10   2.05e-10
SNDR from the sum                                   80.0 dB     81.54 dB   81.00 dB   81.55 dB   81.84 dB
model.sndr_db, mean of four tone phases                         82.52 dB   82.09 dB   81.95 dB   81.91 dB
==================================================  ==========  =========  =========  =========  =========

The quantization line is the ideal loop's, the same at every corner. The
kT/C line falls below its budget because the budget takes 2 pF at 105 C
and the cold corners are at -40 C. The thermal line takes beta GBW from the
first integrator's loop bench in p2 (8.1 MHz at slow_hot), with beta 0.53
to 0.58 (0.48 at fast_cold): the pair's gate capacitance puts 4.3 to 5.9 pF on the summing-node
island, which lowers beta but does not multiply the noise, while the
switched top-plate node of Cs1 carries only 15 to 17 fF. The integrator-2
line is the in-band noise of the loop with every non-ideality and no noise
source less that of the ideal loop, with the input sampling curves taken
as their straight lines; both are deterministic quantization patterns, and
their difference scatters by a few 1e-11 V^2 even over eight phases, so it
comes out negative at slow_cold (design notes, section 34).

The input sampling line is what the bend of int1_sample's curves, their
residue after a straight line (17.8 to 27.8 uV peak-to-peak, 5.7 uV at
fast_cold), adds to the same noise-free loop. Taken as it is, that
difference lies within the patterns' scatter and came out between
-2.0e-11 and +1.7e-11 V^2 in the model bench of the CI run of f497e39. The bend is
therefore scaled up to 1 mV peak-to-peak and its noise scaled back down by
the square of the factor. At slow_cold the bend scaled to 0.3, 0.8 and
2.8 mV gave 3.9e-11 to 4.3e-11 V^2 (a separate run of the model's loop on
the same block runs), so the noise follows the square of a bend this
small. The line exceeds its 1.0e-11 budget at slow_hot
(1.73e-11) and slow_cold (4.23e-11), which signoff/pending lists; the sum
stays under 3.125e-10 V^2 at every corner, with 6.4e-11 V^2 to spare at
slow_hot. SNDR from the sum and the simulated SNDR differ by up to 1.1 dB,
the scatter of four phases of 2^16 points (81.66 to 82.64 dB at slow_hot).
The flicker and offset lines would go with chopping the first
integrator, which is not built.

7. Changes in moving OTA1 to 1.2 V
==================================

The reference design for OTA1 (Design and Characterization of Low Voltage
Operational Amplifiers for Smart Sensors Using Low Cost CMOS Technology,
sections 3.5.6 and 4.1.3) runs at 1.5 V with a telescopic first stage and
an RC output common-mode loop. Each of its choices was built at 1.2 V on
the kit beside the choice OTA1 makes, in the benches of benches/changes/
(`make changes`, flow/changes.toml, outside CI), with OTA1 from its
schematic sub-blocks. The table gives the worst figure over typ, slow_hot,
slow_cold and fast_cold from that run; doc/changes.md, which `make changes`
writes, holds every corner. The reference design's own figures at 1.5 V
were not simulated.

=============================  ==============================  ====================  ====================
Change                         Figure (bench)                  Reference choice      OTA1
=============================  ==============================  ====================  ====================
Telescopic first stage         least Vds - Vdsat of the first  -39.4 mV, slow_hot    171.3 mV, slow_hot
becomes a PMOS pair with       stage, y1 at 0 and +-0.4 V      (cascodes at the
NMOS loads                     (change_stage1)                 reference overdrives,
                                                               best cascode gates)
RC output CMFB becomes an      least DC gain, y1 up to         44.1 dB, slow_hot     61.8 dB, slow_hot
800 kohm rppd average into     +-0.4 V (change_cmfb)           (10 kohm sense)
one pair a side                first-integrator leak per       1555 ppm, slow_hot    204 ppm, slow_hot
                               cycle (change_cmfb)
Input common mode moves        tail Vds - Vdsat                -51.0 mV, slow_hot    147.1 mV, slow_cold
near 0.3 V (vcmi)              (change_input_cm)               and slow_cold (vdd/2)
                               tail current (change_input_cm)  73.9 uA, slow_cold    98.1 uA, slow_cold
Compensation retuned for the   least phase margin in p1 and    12.4 deg, slow_hot    74.2 deg, slow_hot
integrator load, 7.35 pF and   p2 (change_comp)                (20 pF, 1 kohm)
3.0 kohm                       settling to 0.1% of a           289.4 ns, slow_hot    152.0 ns, slow_hot
                               full-scale step
                               (change_comp_step)
Bias currents scaled from mA   supply current                  4236 uA, fast_cold    236 uA, fast_cold
to tens of uA                  (change_bias)                   (18 times the
                                                               currents)
                               open-loop phase margin          -140 deg, fast_cold   73.3 deg, slow_hot
                               (change_bias)                   (OTA1 compensation)
=============================  ==============================  ====================  ====================

A telescopic stage cannot hold two NMOS saturation voltages below the first
stage's output, which sits at the output NMOS's gate voltage near 0.4 V,
so it fails first at slow_hot. A 10 kohm sense network (ten times the
reference design's 1 kohm load) costs 16.2 to 18.5 dB of gain and raises the
integrator's leak 6.5 to 8.4 times; 170 kohm (scaled by the supply current) gives
59.4 dB at slow_hot, still under the 60 dB row. With the input at vdd/2
the tail leaves saturation at both slow corners. With Rz at 1 kohm, below
1/gm of the output stage, the compensation zero moves into the right half
plane, and the crossing falls to half. Eighteen times the currents with the
same compensation oscillates at every corner, and with Cc eighteen times
larger it still does at both cold corners, because the nodes that run at a
fixed current density keep their pole frequencies.

The product's own figures for these choices, with the extracted OTA1, are
in section 5: least saturation margin 90.1 mV (ota1_op), cm_swing 14.2 mV
and 20.25 dB (ota1_cm_swing), 71.0 degrees (int1_loop) and 152.8 ns
(int1_step) at slow_hot, 21.3 MHz at typ and 214 to 236 uA of supply
(ota1_op). The class-AB quiescent current, set by a first-stage CMFB to a
replica of the output NMOS, holds 26.4 to 28.6 uA over the corners
(ota1_op), where a fixed level shift would move it by 20 times. The input
pair (208 um/1.45 um) and loads (69 um/6 um) were grown for the flicker
line: 57.8 to 80.1 nV/rtHz at 1 kHz (ota1_noise).

8. OTA1 layout
==============

OTA1 with its two common-mode loops is drawn by layout/ota1.py from the
kit's PCells, one row of devices of one kind at a time, and measures
209 um by 315 um (65 956 um^2, signoff/ota1.toml). Diffusion terminals drop
on Metal1 to Metal2 tracks under each row and gates rise to tracks over it.
Each track ends on a Metal3 trunk in a channel either side of the rows, the
p-side nets on the left and the n-side nets on the right, so that the two
halves see mirrored wiring. The Miller capacitors, the averaging capacitors
and the averaging resistors sit above the rows, mirrored about the block's
axis.

.. image:: ota1_layout.png

The arrays are arranged as follows.

=========================  ==================================================
Devices                    Arrangement
=========================  ==================================================
Input pair                 four 4-finger units a side, ABBA over BAAB, dummies
                           at the row ends, inside an n-well guard ring
First-stage loads          two rows ABB C AAB and BAA E BBA (C and E the
                           CMFB1 diode and its dummy), common-centroid in x
                           and y, dummies at the ends
PMOS mirrors from ib1      52 tail fingers in two rows with the bias diode
                           and the three small mirrors spread through them,
                           each row mirrored about the axis, dummies at the
                           ends
CMFB1 sense pair           c a b c c b a c in its own n-well on its tail
CMFB2 pairs                a b b a c e e c c e e c a b b a, both pairs
                           common-centroid and nested
Output NMOS                N P m P R N n N P, both output devices centred on
                           the replica R, the cross mirrors m and n either
                           side
Output PMOS mirrors        O P O O P O G G o p o o p o, each diode inside its
                           output device, mirrored about the axis
=========================  ==================================================

The drawn block passes the kit's KLayout rules with no error (antenna and
density rules not run) and matches its schematic in LVS. The project's own script (layout/kit_rules.py) measures
two kit rules that the kit's deck judges only in part: every N+ area outside
an n-well lies within 16.0 um of a substrate tie (LU.b, at most 20 um), and
no spacing beside a wide Metal1 to Metal5 line breaks its rule, with
0.16 um to spare at the closest.

The extraction holds 1337 fF of wiring capacitance. The main nets carry
the loads below (build/extracted/ota1_merged.spice, the signed-off netlist,
written by make layout).

==========  ===========  ======================================
Net         Wiring       Note
==========  ===========  ======================================
inp, inn    64, 62 fF    pair gates, the summing-node island
x1p, x1n    105, 93 fF   first-stage outputs
outp, outn  110, 105 fF  outputs, with the Cc bottom-plate tabs
tail        137 fF       pair sources, 52 tail fingers
vc1         142 fF       load gates
==========  ===========  ======================================

The table compares the rows that OTA1 sets on the extraction with the same
benches on OTA1's schematic without wire loads, both from `signoff sim` runs
of commit 712afde at the four corners (the schematic with --schematic). The
block-alone row ota1_pm_drawn of signoff/ota1.toml has OTA1 with the
integrator's capacitors and ideal switches as its only load.

====================  =============  =============  =============  =========
Row                   Limit          Schematic      Extracted      Where
====================  =============  =============  =============  =========
int1_settle (locked)  <= 180 ns      152.0 ns       152.8 ns       slow_hot
ota1_pm (locked)      >= 55 deg      73.1 deg       71.0 deg       slow_hot
ota1_pm_drawn         >= 55 deg                     70.3 deg       slow_hot
int1_sum_dip          <= 0.2 V       0.125 V        0.126 V        typ
ota1_gbw              18 to 22 MHz   21.1 MHz       21.3 MHz       typ
ota1_slew             >= 10 V/us     11.7 V/us      11.7 V/us      slow_hot
ota1_gain             >= 60 dB       62.7 dB        62.7 dB        slow_hot
ota1_noise            <= 11 nV/rtHz  10.80 nV/rtHz  10.81 nV/rtHz  slow_hot
ota1_flicker          <= 90 nV/rtHz  80.1 nV/rtHz   80.1 nV/rtHz   slow_hot
ota1_cm_swing         <= 20 mV       14.2 mV        14.2 mV        fast_cold
====================  =============  =============  =============  =========

9. Behavioural model and whole-circuit run
==========================================

The model (model/loop.py) runs the loop one clock cycle at a time. The
comparator decides on y2 plus its offset; each integrator then moves by
its charge transfer with finite OTA gain, the summing-node capacitance,
and settling within p2 at the OTA's closed-loop bandwidth, slewing first
where the step asks for more than the slew rate allows. OTA1's offset adds
to the input, and kT/C of both phases, OTA1's thermal noise and its
flicker noise (a seeded sequence shaped from the .noise spectrum) add to
each sample. Each sample also takes the error with which Cs1 holds that
input after the previous DAC level, from int1_sample at the same corner,
linear between its 13 inputs from -0.6 to +0.6 FS. model.sndr_db is the
mean over four tone phases of a 2^16-point record with a -6 dBFS tone at
2.62 kHz, whose second and third harmonics lie in the band, from a 7-term
Blackman-Harris spectrum between the lowest bin and 10 kHz.

Every parameter comes from block simulations at the same corner, which the
model bench (model/bench.py) runs through the corner's models and the
netlist in use, so that the extracted OTA1 is simulated. The table gives
them at the four corners from the CI run of commit f497e39; offsets and capacitors take one fixed mismatch draw. a2 and b2 are the
capacitor ratios from an AC bench, because the loop applies OTA2's finite
gain itself.

=================  ======================================  =======  ========  =========  =========
Parameter          Block simulation                        typ      slow_hot  slow_cold  fast_cold
=================  ======================================  =======  ========  =========  =========
a1                 int1_caps, Cs1 over Ci1, both sides     0.2500   0.2500    0.2500     0.2500
Cp_top (fF)        int1_caps, top plate with Cs1 driven    16.4     17.3      17.3       15.5
                   at both ends
beta1              int1_loop p2 loop gain over ota1_op     0.526    0.575     0.556      0.484
                   gain at DC
OTA1 gain (dB)     ota1_op                                 64.6     62.7      64.7       66.0
OTA1 GBW (MHz)     int1_loop p2 crossing over beta1        21.0     14.0      27.0       32.5
OTA1 slew (V/us)   ota1_op                                 13.3     11.7      11.7       14.5
OTA1 en (nV/rtHz)  ota1_noise, thermal plateau             8.71     10.81     7.33       7.02
OTA1 offset (mV)   ota1_offset, one mismatch draw          -0.38    -0.37     -0.40      -0.40
a2, b2             int2_caps, Cs2 and Cd2 over Ci2         0.5017,  0.5016,   0.5014,    0.5018,
                                                           0.2514   0.2513    0.2513     0.2515
beta2              int2_loop p2 loop gain over ota2_op     0.506    0.514     0.509      0.493
                   gain
OTA2 GBW (MHz)     int2_loop p2 crossing over beta2        25.2     18.9      38.7       34.5
OTA2 slew (V/us)   ota2_slew                               5.80     5.05      5.20       6.47
Comparator         comp_offset, one mismatch draw, 1 mV    -3.5     -3.5      -2.5       -5.5
offset (mV)        steps
Transfer time      clk_edges, p2 high                      190.2    188.5     187.8      191.4
(ns)
Input sampling     int1_sample, residue after a straight   17.8     19.0      27.8       5.65
bend (uV)          line, peak-to-peak
SNDR (dB)          model.sndr_db                           82.52    82.09     81.95      81.91
=================  ======================================  =======  ========  =========  =========

The lowest SNDR, 81.91 dB at fast_cold, meets the 80 dB row with 1.9 dB to
spare and misses the 86 dB stretch row. That row is out of reach for this
loop with 2 pF, chopped or not: kT/C of 2 pF alone limits the SNDR to
85.8 dB at 105 C and quantization alone to 84.6 to 84.9 dB, and chopping
removes only the flicker line (about 0.7 dB). Its four tone phases gave
82.44, 81.76, 81.68 and 81.74 dB. The spectrum of the first phase at
slow_hot, the corner of the noise budget, is below. The ideal loop gives
84.89 dB over the same four phases.

.. image:: model_spectrum.png

`make model` runs the model bench at typ, about two minutes on two
threads, and draws its spectrum into build/. A planted fault aims at it:
tests/faults/int1_ci1_unit.patch draws Ci1 as three Cs1 units a side
instead of four, so a1 becomes 0.33 and the DAC weight of integrator 2 no
longer fits. In the CI run of commit f497e39 the patched copy's model gave 79.07 dB
at typ, 79.87 dB at slow_hot and 79.96 dB at fast_cold, under the 80 dB
row, and 80.25 dB at slow_cold.

mod_dc, the whole modulator on transistors, converts +0.25 FS for 200
cycles after the reset hold of 18 rising clock edges. Its command first
runs the block simulations that the model needs (without .noise) and the
model itself, so that a failure there stops it within minutes, then the
222-cycle transistor run, and prints the model's sinc2 mean beside the
transistors'. The model leaves out noise and mismatch here, as the
transistor run does. In the transistor run the idle part of sd_ctrl (the
synchroniser, the counter and their gates) is event-driven (section 10);
every kit cell that switches while converting or drives an analog node
stays on transistors.

mod_dc also prints the estimate of the input that the first integrator
accounts for. Over N transfers y1 moves by a1 (N u - Vref sum(v)), so

    u = Vref mean(v) + (y1(N) - y1(0)) / (a1 N)

is exact for any bitstream, with y1 read at the end of p1 and a1 the
first integrator's weight at OTA1's finite gain (int1_caps, ota1_op and
int1_loop). A sinc2 mean of 200 cycles resolves the input only to about
1e-4 FS, and two runs whose bitstreams part after the smallest difference
give different means; 0.1 mV of y1 over 200 cycles is 2 uV at the input.

The table gives the run at each corner from the CI run of commit f497e39.
The mean error is \|sinc2 mean - 0.25\|, the gap is \|model mean -
transistor mean\|, the estimate is the one above over the 200 cycles, and
the peaks are the continuous maxima of the differential integrator outputs.
The run time is the whole mod_dc command on one thread beside the short
benches, about 1.5 minutes of block simulations and model included.

=========  ==========  ==========  =========  =========  =========  =========  ========  =========
Corner     Sinc2 mean  Mean error  Gap        Estimate   int1 peak  int2 peak  Power     Run time
=========  ==========  ==========  =========  =========  =========  =========  ========  =========
typ        0.2502      0.0002 FS   0.0002 FS  0.24991    0.307 V    0.203 V    0.396 mW  25.0 min
slow_hot   0.2498      0.0002 FS   0.0002 FS  0.24985    0.312 V    0.211 V    0.347 mW  24.6 min
slow_cold  0.2500      0.0000 FS   0.0000 FS  0.24986    0.286 V    0.222 V    0.324 mW  25.5 min
fast_cold  0.2502      0.0002 FS   0.0002 FS  0.24993    0.302 V    0.195 V    0.453 mW  25.7 min
=========  ==========  ==========  =========  =========  =========  =========  ========  =========

The model's mean is 0.2500 at every corner. The transistors' sinc2 means
lie within 0.0002 FS of it, the resolution of a 200-cycle mean, and their
estimates within 1.5e-4 FS of 0.25.

.. image:: mod_dc.png

The two views of sd_ctrl were compared at typ on the same block
simulations, each a separate `signoff sim` run of commit 7f47b3c with 5 to
13 other simulations on the 8 cores: mod_dc with the idle logic
event-driven, and the same deck with every kit cell on transistors
(`make typ-gates`).

===========================  ===================  ====================
Figure                       Idle logic           Every kit cell on
                             event-driven         transistors
===========================  ===================  ====================
Sinc2 mean                   0.2502               0.2500
Estimate                     0.2498634 FS         0.2498620 FS
int1 peak                    0.307 V              0.307 V
Power                        0.391 mW             0.391 mW
Transistor run               20.6 min             49.1 min
===========================  ===================  ====================

The estimates agree to 1.4e-6 FS. The bitstreams part after release, so
the sinc2 means differ by 0.0002 FS, the resolution of a 200-cycle mean.

The DC transfer (`make transfer`) runs the same deck at five inputs from
-0.6 to +0.6 FS, 60 cycles after release each, and takes each input's
estimate. The offset is the estimate at 0 FS, the gain error the slope of
the least-squares line less one, and the INL the residual after that line
with the largest magnitude. The table gives the run of commit f497e39 at
typ and slow_cold, ten runs side by side on the 8 cores (about 27 minutes
each); the other corners were not run.

=========  ================  ==========  ====================  =========
Corner     Offset            Gain error  INL                   At input
=========  ================  ==========  ====================  =========
typ        -7.1e-5 FS        -4.1e-4     -6.8e-5 FS (-34 uV)   0 FS
           (-36 uV)
slow_cold  +6.3e-6 FS        -9.5e-4     +8.9e-5 FS (+44 uV)   +0.3 FS
           (+3 uV)
=========  ================  ==========  ====================  =========

Both residuals lie within the 1e-4 FS (50 uV) goal. The same deck with 1 fF
instead of 2 fF on every node gave at typ an offset of +31 uV and a residual
of +33 uV, so a few tens of microvolts is about what a 60-cycle estimate
resolves. int1_sample measures the input sampling alone, at 13 inputs
and every corner, and the model takes it in (above).

.. image:: transfer.png

10. Control block
=================

sd_ctrl (rtl/sd_ctrl.sv) holds the reset synchroniser, the 16-cycle
integrator reset counter, the DAC select gates and the output register.
The synchroniser and the counter run from a gated clock (a latch and an AND
gate, enabled while int_rst is high), so seven flip-flops stop one cycle
after the integrators are released and stay still while the loop
converts. Yosys maps sd_ctrl to 26 kit cells for the transistor runs. flow/sd_ctrl_flow.sh
runs it through the stock OpenROAD flow to a routed layout with the kit's
slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty in one session and a
5% derate on cell and net delays. The constraints (flow/sd_ctrl.sdc) take
the 390.625 ns clock and input delays from the schematic runs of clk_edges
and comp_delay: q changes 4.8 to 11.0 ns after the rising clock (p1 rise
plus the comparator's decision), and p2d rises 5.5 to 11.0 ns after the
falling one. The DAC selects must follow p2d within 20 ns. When p2d falls
they, and int_rst when the count ends, must be released before p1 rises in
the same cycle, which it does 4.41 ns after the rising clock at fast_cold;
those edges are checked against the launching clock edge itself.

The routed block has 49 cells (8 flip-flops and the clock gate's latch),
780 um^2 of cell area in a 60 um core, no router violation, 0.44 ns of
setup slack at the slow corner (p2d falling to dac_lo_b rising, against
the p1 rise) and 0.127 ns of hold slack at the fast corner (the
synchroniser), from a run of flow/sd_ctrl_flow.sh on commit 1cc25c7. The
flow infers the clock-gating checks on the AND gate, met with 0.22 ns to
spare. The Icarus bench compares the RTL with
a reference model through resets between edges, a short rst_n pulse, a
pulse during the reset hold, and resets with the clock stopped, and
counts every unknown output after the first reset.

11. Verification
================

Every row is held at the four corners by signoff, from the benches listed
in signoff/modulator.toml, unless the row names fewer corners. The drawn
OTA1 is signed off on its own by signoff/ota1.toml: kit DRC, LVS, the
extraction, the block-alone phase margin, the two kit-rule rows and a
planted layout fault. The mismatch rows use 30 fixed-seed samples at typ.
Noise figures come from .noise on OTA1 alone. ngspice has no periodic
noise analysis and its devices are silent in a transient, so the noise of
the clocked circuit, in the model too, is an estimate. Three planted faults
aim at short benches (the bias mirror, the reset counter, Ci1 for the
model), and one at the drawn OTA1's substrate ties. What is not met is
listed in signoff/pending, with the crossing runs outside CI
(doc/crossings.md).
