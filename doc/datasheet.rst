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

This edition describes the design with its four sign-off corners closed and
OTA1 drawn. OTA1 with both of its common-mode loops is simulated from its
extracted layout in every bench that instantiates it, and every other block
from its schematic with estimated wire loads. Each figure names the bench
that made it and says where it does not come from the extraction.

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
rst_n     in         reset, active low; the integrators are held for 16
                     running clock cycles after it rises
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
until the next p1. Charge moves into both integrators in p2. The reset ties
both summing nodes of each integrator to vcmi, shorts the two summing nodes
together and shorts the two outputs, with nothing across an integrating
capacitor.

5. Performance
==============

The table gives the worst figure of each row over the corners typ,
slow_hot, slow_cold and fast_cold, from `signoff sim` runs of the named
bench with the extracted OTA1, which equal those of the whole CI run of
commit 6ef183c. Rows marked locked carry the specification's limits. The mod_dc rows come from the 222-cycle
whole-circuit run at +0.25 FS, whose figures at each corner are in the
README. Three rows read OTA1's schematic sub-blocks, because a bench cannot
probe a device of the flat extraction: ota1_sat, ota1_iq and
int1_reset_sum. The common-mode loop rows break the loops in ota1_open,
the extraction with both loops ending on ports.

=====================  =================  =============  ==========  ==============
Row                    Limit              Figure         Where       Bench
=====================  =================  =============  ==========  ==============
mod_mean_typ (locked)  <= 0.02 FS         0.0002 FS      typ         mod_dc
mod_mean (locked)      <= 0.03 FS         0.0041 FS      slow_cold   mod_dc
int1_swing (locked)    <= 0.4 V           0.307 V        slow_hot    mod_dc
int2_swing (locked)    <= 0.4 V           0.218 V        slow_cold   mod_dc
power (locked)         <= 1.2 mW          0.391 mW       typ         mod_dc
int1_settle (locked)   <= 180 ns          152.8 ns       slow_hot    int1_step
ota1_pm (locked)       >= 55 deg          71.0 deg       slow_hot    int1_loop
ota1_cmfb_pm (locked)  >= 45 deg          60.2 deg       slow_hot    ota1_cm_loop
ota1_offset (locked)   <= 6 mV            0.95 mV        typ, 30     ota1_offset
ota2_pm (locked)       >= 55 deg          64.3 deg       slow_cold   int2_loop
ota2_cmfb_pm (locked)  >= 45 deg          67.7 deg       slow_hot    ota2_cm_loop
logic_bench (locked)   0 failures         0              RTL         logic_bench
ota1_gbw               18 to 22 MHz       21.3 MHz       typ         ota1_op
ota1_gain              >= 60 dB           62.7 dB        slow_hot    ota1_op
ota1_slew              >= 10 V/us         11.7 V/us      slow_hot    ota1_op
ota1_iq                15.5 to 55.6 uA    26.4-28.6 uA   all         ota1_op
ota1_supply            <= 250 uA          236 uA         fast_cold   ota1_op
ota1_noise             <= 11 nV/rtHz      10.8 nV/rtHz   slow_hot    ota1_noise
ota1_flicker           <= 90 nV/rtHz      80.1 nV/rtHz   slow_hot    ota1_noise
ota1_cm_swing          <= 20 mV           14.2 mV        fast_cold   ota1_cm_swing
ota1_cm_swing_gain     >= 20 dB           20.25 dB       slow_hot    ota1_cm_swing
int1_reset_sum         <= 10 mV           6.1 mV         slow_hot    int1_reset
int1_sum_dip           <= 0.2 V           0.126 V        typ         int1_step
ota2_gain              >= 48 dB           51.5 dB        slow_hot    ota2_op
int2_b2                0.245 to 0.255     0.2509         fast_cold   int2_step
int2_cm_return         +-10 mV            0.25 mV        slow_hot    int2_cm
bias_vcmi              0.25 to 0.35 V     0.281 V        fast_cold   bias_op
comp_delay             <= 20 ns           2.30 ns        slow_cold   comp_delay
comp_memory            decided right      1              all         comp_delay
clk_nonoverlap         >= 2 ns            2.84 ns        fast_cold   clk_edges
=====================  =================  =============  ==========  ==============

The offset row is \|mean\| + 3 sigma of 30 fixed-seed samples at typ,
which also meets the 3 mV stretch row; a `signoff sim` run of the same 30
samples at every corner gave at most 1.01 mV, at slow_hot. The noise figures are the
thermal plateau and the density at 1 kHz of OTA1 alone from .noise, an
estimate. The loop
rows report the lowest margin of p1, p2 and reset on the product integrator
networks. At the crossings outside CI the lowest OTA1 margin is 57.1 degrees
in p1 at ff, 105 C, 1.08 V (doc/crossings.md). The step and the
whole-circuit run are shown in the plots below.

.. image:: int1_step.png

.. image:: mod_dc.png

6. Noise budget
===============

The table fills the noise budget at slow_hot, referred to the input, for a
-6 dBFS tone (signal power 31.25 mV^2). The OTA1 lines come from ota1_noise
and int1_loop at slow_hot with the extracted OTA1 and are estimates,
because ngspice has no periodic noise analysis. The quantization and
integrator-2 lines are the plan's figures from an ideal-loop run, since the
behavioural model is not built yet.

==================================================  ==========  ==========  ===============================================
Source                                              Budget V^2  Figure V^2  Basis
==================================================  ==========  ==========  ===============================================
Quantization, ideal loop                            1.12e-10    1.12e-10    plan figure, not simulated here
kT/C, 4kT/Cs1 over OSR, 105 C                       8.2e-11     8.16e-11    Cs1 = 2 pF
OTA1 thermal, en^2 (pi/2) beta GBW                  2.2e-11     1.18e-11    en 10.81 nV/rtHz (ota1_noise), beta GBW
(1 + Cp_top/Cs1)^2 / OSR                                                    8.05 MHz (int1_loop, p2), Cp_top about 20 fF
OTA1 flicker, 39 Hz to 10 kHz                       4.5e-11     3.49e-11    80.1 nV/rtHz at 1 kHz, 1/f from 39 Hz to
                                                                            10 kHz within 1% (ota1_noise)
Integrator 2, comparator, settling and gain         1.5e-11     1.5e-11     plan figure, not simulated here
Sum                                                 2.76e-10    2.55e-10
SNDR                                                80.5 dB     80.9 dB
==================================================  ==========  ==========  ===============================================

beta GBW is the p2 loop crossover of int1_loop, which holds the pair's gate
capacitance on the summing-node island. Cp_top is the estimated wire load
of the top-plate node (10 fF) and the junctions of its two switches. The
flicker line is the density above the thermal plateau, 6.30e-12 V^2 at
1 kHz times 1 kHz, integrated over ln(10 kHz/39 Hz). The sum leaves
0.9 dB above the binding 80 dB.

7. Changes in moving OTA1 to 1.2 V
==================================

The reference design for OTA1 (Design and Characterization of Low Voltage
Operational Amplifiers for Smart Sensors Using Low Cost CMOS Technology,
section 3.5.6) runs at 1.5 V with a telescopic first stage and an RC output
common-mode loop. The table lists each change made for 1.2 V and the
simulation that shows it works. Each figure is from the runs of section 5,
with the extracted OTA1 except the saturation margin and the quiescent
current, which come from the schematic sub-blocks.

=====================================  ===============================  ==========================================
Change                                 Reason                           Simulation behind it
=====================================  ===============================  ==========================================
Telescopic first stage becomes a       no room for cascodes at 1.08 V   ota1_op: least Vds - Vdsat 90.1 mV at
PMOS pair with NMOS loads, no                                           slow_hot, 95.5 mV at slow_cold; gain
cascode                                                                 62.7 dB at slow_hot
RC output CMFB becomes an 800 kohm     resistors of the RC size would   ota1_cm_swing: 14.2 mV and 20.25 dB of
rppd average with 150 fF into one      load Ci1 and cost swing          loop gain at y1 = +-0.4 V; ota1_cm_loop:
differential pair on each side                                          60.2 deg at worst
Input common mode moves near 0.3 V     headroom of the PMOS pair        bias_op: vcmi 0.281 to 0.310 V;
(vcmi)                                                                  int1_reset: pair and tail 150 mV above
                                                                        saturation in reset at slow_cold
Compensation retuned for the           the real load is about 2 pF,     int1_loop: 71.0 deg at worst;
integrator load: Cc 7.35 pF, Rz        and the noise line needs gm1     int1_step: 152.8 ns at worst
3.0 kohm rppd, not 20 pF and 1 kohm    near 0.9 mS
Bias currents scaled from mA to tens   2.56 MHz needs about 20 MHz      ota1_op: 21.3 MHz loaded at typ,
of uA (104 uA tail, 28 uA class-AB     of bandwidth, not 200 MHz        214 to 236 uA of supply
quiescent current)
Class-AB quiescent current set by a    a fixed level shift moves it     ota1_op: Iq 26.4 to 28.6 uA over the
first-stage CMFB to a replica of the   by 20 times over the corners     corners
output NMOS
Input pair 208 um/1.45 um and loads    flicker at most 90 nV/rtHz at    ota1_noise: 57.8 to 80.1 nV/rtHz at
69 um/6 um, large for flicker noise    1 kHz for the 80 dB budget       1 kHz, 7.0 to 10.8 nV/rtHz thermal
=====================================  ===============================  ==========================================

The reference design's own figures at 1.5 V were not simulated here, so the
table compares each change with the need at 1.2 V rather than with the
reference design's performance.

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

9. Verification
===============

Every row is held at the four corners by signoff, from the benches listed
in signoff/modulator.toml, unless the row names fewer corners. The drawn
OTA1 is signed off on its own by signoff/ota1.toml: kit DRC, LVS, the
extraction, the block-alone phase margin, the two kit-rule rows and a
planted layout fault. The
mismatch rows use 30 fixed-seed samples at typ. Noise figures come from
.noise on OTA1 alone. ngspice has no periodic noise analysis and its devices
are silent in a transient, so the noise of the clocked circuit is an
estimate. The items not built yet are listed in signoff/pending.
