.. ==============================================================================
.. design_notes.rst     design failures met, with cause and fix
.. ==============================================================================

=========================
elara-sigma design notes
=========================

Each note records a failure met while building the design, its cause and
its fix. Figures are from schematic runs of the named bench (`signoff sim`
with estimated wire loads) unless a note says otherwise.

1. First-integrator reset
=========================

With the summing nodes tied to vcmi by 1 um switches and the outputs shorted
by a 1 um/2 um transmission gate, y1 stayed up to 0.15 V apart during reset
and grew by the charge of every p2. At release the summing nodes jumped 16 to
19 mV above vcmi (int1_reset, slow_cold), outside the 10 mV row. In reset OTA1
has no differential feedback, so it is an open-loop amplifier whose gain is
its transconductance times the short's resistance. It drove the short hard,
its output common mode left vcmo, and at release that common-mode step came
through Ci1 onto the floating summing nodes. The reset now also shorts the two
summing nodes together, so the differential input stays near zero, and the
output short is 16 um/32 um. The summing nodes then sit 0.6 to 2.4 mV from
vcmi one period after release at every corner.

2. Timestep too small in the whole-circuit run
==============================================

The first mod_dc runs stopped with "timestep too small" at clock edges, at
times between 2.4 and 40 us and at nodes ibias, refp, refn or clk. Changes
of solver (Sparse or KLU), integration method, abstol, gmin and rshunt moved
the stop without removing it in seven of eight runs. The same stop came in a
bench of sd_ctrl alone, and not in the modulator with the
logic replaced by sources, so the kit flip-flops are the cause. Some of their
internal nodes carry no capacitance in the netlist, and at a clock edge Newton
fails there at any time step. The option cshunt = 1e-17 puts 0.01 fF on every
node, far below the estimated wire loads, and the bench of sd_ctrl alone then
runs 100 cycles clean with a constant clock-to-output delay.

3. Flip-flops flipped on solver error
=====================================

With reltol 1e-3 a run of the whole modulator got through, but dout changed
5 ns after a clock edge in about one cycle of four, while the clock was
steady, and the bitstream mean came out at -0.009 for a +0.25 FS input,
although the integrator steps showed the right decisions. The output
register moved at the p1 edge, where large currents flow elsewhere in the
circuit, which points to solutions that Newton accepted at the loose
tolerance. The cause was not traced further. The same run at reltol 1e-4
gave a mean of 0.2498 and an output register that moved only at clock edges,
so mod_dc runs at reltol 1e-4.

4. Whole-circuit run time
=========================

A cycle of the whole modulator costs about 230 accepted time points at
reltol 1e-3, most of them within 10 ns of a clock edge, and about five Newton
iterations each. Device evaluation takes 93% of the time (ngspice rusage on a
four-cycle run), so solver changes gain little. The fast edges inside the kit
flip-flops set the step at every clock edge: the modulator with the logic
replaced by sources ran at 1.4 s a cycle, against 6 s with the logic.

5. First-integrator settling at slow_cold
=========================================

With 0.5 um/1 um reference switches int1_step settled in 302 ns at slow_cold
and 217 ns at slow_hot, against 180 ns. The switch on refn works through its
NMOS, whose overdrive at 1.08 V and -40 C is small, and the reference path
time constant with Cs1 was 40 to 50 ns. Each reference switch is now sized for
the device that conducts at its level (4 um PMOS on refp, 2 um NMOS on refn),
and a 2.5 kohm rppd in series keeps the time constant at 5 to 10 ns, so the
p2d kick stays slow. Settling is now 77 to 134 ns over the corners.

6. Comparator held its old decision
===================================

The NAND SR latch was first driven straight from the StrongARM outputs. The
held state loads one output through an NMOS with a channel and the other
through overlap capacitance only, which acted as an offset of more than 1 mV
towards the previous decision, so q stayed at 1 for +-1 mV inputs at typ. A
small inverter now buffers each output, whose load does not depend on the
latch state.

7. OTA1 output common mode off by 37 to 70 mV
=============================================

In the second CMFB, one half of each pair drained to vdd and the other to a
mirror diode, and the difference in drain voltage acted as an offset. A dummy
PMOS diode now loads the sense halves, the pairs are 1 um long, and the
output common mode sits within -10 to +6 mV of vcmo.

8. OTA1 quiescent current 40% high
==================================

The replica that sets the class-AB quiescent current was 1 um long and the
output NMOS 2 um. The threshold shifts with length, so the ratio did not hold.
The replica now has the output device's length, and Iq is 29 to 33 uA over
the corners.

9. OTA1 noise and slew
======================

With gm1 = 0.44 mS the thermal input noise was 12.4 nV/rtHz at typ. PSP's
channel noise, with its correlated gate term, is about 35% above the simple
estimate. The tail now carries 92 uA for gm1 near 0.9 mS, with Cc = 7.1 pF to
keep the bandwidth. Slew then fell to 8.9 V/us at slow_hot, because at a fixed
bandwidth the slew rate falls as the pair's gm/Id rises, so the pair was made
denser (0.19 uA per square). Cc is therefore well above the 2 pF first
planned. The flicker noise of this pair, 141 nV/rtHz at 1 kHz at typ, is
about ten times its in-band budget line and is carried to the model.

10. OTA1 gain and phase margin at the ff, 105 C, 1.08 V crossing
================================================================

The 2 um first-stage loads sat at the edge of saturation, which gave 60.3 dB
at slow_hot and 59.8 dB at the crossing. The loads are now 3 um long and the
output NMOS runs at 5 uA per square. After adding 120 fF of estimated output
wiring, the p1 phase margin at the crossing fell to 47.8 degrees. The nulling
resistor is 2.5 kohm, Cc 7.1 pF and the PMOS mirror 0.5 um long, which gives
57.9 degrees.

11. Bias input and sink compliance
==================================

A cascoded bias input needs its Vgs above two saturation voltages plus
margin, which weak inversion at slow_hot does not give (Vgs about 0.27 V).
The input is a plain diode and only the outputs are cascoded, with the
cascode gate made as Vgs plus I R in a separate branch, so the mirror Vds
matches the diode. Lengthening the mirrors from 2 um to 4 um raised the
slow_cold sink current from 9.33 to 9.65 uA. Single-finger PMOS devices 40 um
wide showed about 100 mV more Vsg than the same width in fingers, so every
device uses fingers of 5 um or less.

12. OTA2 gain and integrator-2 settling
=======================================

OTA2 first had 45 dB of gain, because 0.5 um NMOS sinks in weak inversion at
Vds 0.2 V give gm/gds near 25. The sinks and cascodes are 2 um long, which
gives 51 to 57 dB and lowers the p1 phase margin from 82 to 64 degrees at
slow_cold. The Cs2 bottom-plate switches work at mid-rail and settled only to
0.53% by 150 ns at slow_cold, and they are now 2 um/4 um (0.056%).

13. Loop benches
================

Breaking OTA1 at its output pins does not open the output CMFB loop, because
the sensing sits inside the cell. OTA1 and OTA2 are therefore written as two
sub-blocks each, so that the common-mode benches can place the probe between
them, and a whole-cell copy checks the operating point of the split one. In
the first OTA2 loop bench both copies hung from one ib2 and ran at half
current, which the split-against-whole check could not see. An alter of a
phase source to {vdd} inside a control block evaluates to 0, which put every
phase low and turned every PMOS switch on, so the benches read v(vdd) after
the first operating point.

14. Comparator memory at the fast, cold crossing
================================================

At ff, 1.32 V, -40 C with worst-case passives (a crossing run outside CI)
the comparator decided +-1 mV inputs as the sign of the previous input, while
+-0.4 V inputs were right (comp_delay, q_ok 0, delay 782 ns). The inverters
that buffer the StrongARM outputs (0.3 um pull-down, 0.6 um pull-up, both
0.13 um long) tripped near half the supply, 0.68 V of 1.32 V in a DC sweep of
the inverter alone, so at this corner they switched during the common-mode
fall of both outputs, before regeneration had picked a side, and the SR
latch's held state coupled back through them.

A first change (0.3 um by 0.4 um pull-down, 1 um pull-up) passed the
comparator bench, but it rested on a wrong reading: the same DC sweep put its
threshold at 0.69 V, higher, not lower. The inverters now have a strong
1 um pull-down and a weak 0.3 um by 0.4 um pull-up, which puts the threshold
at 0.39 to 0.42 of the supply (ff, 1.32 V, -40 C and ss, 1.08 V, 105 C), so
they switch once one output has fallen well below the other. comp_delay
then decides right at the four sign-off corners and the three crossings,
with delays of 0.78 to 2.30 ns (signoff sim runs of comp_delay on the
schematic).

15. Control-language comparisons
================================

A "<" or ">" in a let line of an ngspice control block is taken as file
redirection, so the first reset and edge benches wrote stray files and
printed nothing. The benches use if blocks or the gt and lt operators.

16. Edge rate read too slow
===========================

clk_edges first read a 0.73 ns edge with a 0.5 ns maximum step, against
0.27 ns at a 0.1 ns step (which agrees with a 20 ps run within 13 ps). The
bench uses the 0.1 ns step.

17. Whole-circuit run stopped at clock edges
============================================

With the comparator sizes of section 14, mod_dc stopped with "timestep too
small" at typ (1.66 us) and slow_cold (3.62 us); fast_cold ran through. Every
stop came at a rising clock edge, about 0.4 ns into the 1 ns edge of the bench
clock, with Newton failing down to a step of 6e-21 s. Any change of netlist or
options moved the stop, so each trial below is one ngspice run of a copy of
the mod_dc deck (schematic), and a run that ran through at one corner says
little about another.

- With the first comparator change of section 14, at fast_cold: cshunt 1e-16
  (stop at 4.0 us) and 1e-15 (6.0 us), Sparse instead of KLU (18.9 us), gmin
  1e-10 (1.7 us), method trap (59.1 us), estimated wire loads inside the
  comparator (43.5 us) and inside the clock generator as well (6.9 us).
  abstol 1e-10 with vntol 1e-5 ran through there, but stopped at typ
  (4.39 us) and slow_cold (14.17 us), and with the present comparator at
  fast_cold (45.41 us).
- abstol 1e-8 ran through at typ and stopped at slow_cold (34.09 us),
  slow_hot (30.96 us) and fast_cold (9.28 us); abstol 1e-7 stopped at
  slow_cold, slow_hot and fast_cold within 20 us. KLU with pivrel 1 failed
  the operating point at slow_cold.
- Diagnostic copies, not the product: with every rppd replaced by an ideal
  resistor, with only the two rppd of the first-integrator DAC path replaced,
  or with the end capacitances of every rppd set near zero, typ and slow_cold
  ran through. With the rppd of the bias, the clock generator, OTA1 or OTA2
  replaced instead, the run still stopped at one of the two corners.
- Two design changes in the DAC path did not serve. The rppd moved into the
  reference lines, ahead of the switches, still stopped at typ (4.00 us).
  Without the rppd, with long switches setting the time constant, the switch
  gate step reached the bottom plate: int1_sum_dip 0.229 V at fast_cold
  against 0.2 V (int1_step, l = 0.8 um).

So the rppd model (r3_cmc, with its contact and end-capacitance nodes) takes
part, most of all the two in the DAC path, which carry the reference current
pulse at p2d, but the cause inside the simulator was not isolated. The deck now integrates with first-order
gear (maxord = 1, backward Euler), the most damped of the methods; the step is
still held by the truncation error and the 5 ns maximum. The circuit is
unchanged.

First-order integration costs steps. The first 22 cycles at fast_cold took
59714 steps and 886 s on one thread with maxord = 1, against 13947 steps and
226 s with second order on a more loaded machine (ngspice runs of copies of
the mod_dc deck). The
222-cycle run then needs two to three hours a corner, and in CI the four
mod_dc runs passed the bench's 100 minutes without a stop and were ended
there, so they gave no figures. With maxord = 1 no run has so far stopped
(runs at typ and slow_cold were ended unfinished after 57 minutes to free
the cores, and the CI runs at their 100 minutes), but none has finished
either. The rows of mod_dc stay in signoff/pending. What comes
next: a whole-circuit run that both finishes and keeps its time, for example
second-order gear with a model of the DAC-path resistor that ngspice
handles, held against the kit rppd in a block bench.

18. Whole-circuit run on second-order gear
==========================================

mod_dc now integrates with second-order gear at reltol 1e-4, KLU, a 5 ns
maximum step and cshunt 1e-15 (1 fF on every node, well below the estimated
wire loads), the same at every corner. Each run below is one `signoff sim`
run of mod_dc at one corner (schematic), with 5 to 11 runs sharing the
8 cores, so the times are those of a loaded machine. A stop is a failed run
and was not retried.

- Before the changes of sections 19 to 23, at typ: all 222 cycles in
  58.4 min, mean error 0, int1 and int2 peaks 0.337 and 0.200 V,
  0.386 mW, and every dout edge 0.34 ns after a clock rise.
- With the bias and OTA2 mend of section 22: fast_cold stopped with
  "timestep too small" at 20.02 us (trouble node vinp) after 14 min. The
  other three corners were ended unfinished when the mend was taken out.
- Present circuit: typ 54.4 min, slow_hot 52.8 min and slow_cold 55.2 min
  ran through, and fast_cold stopped at 59.09 us (node ibias) after 38 min.
- The same with method trap: typ 46.0 min, slow_hot 43.2 min and slow_cold
  45.6 min ran through, and fast_cold stopped at 58.50 us after 33 min. At
  typ its int1 peak was 0.275 V against 0.304 V with gear, outside the 5 mV
  that a change of setting may move it, so trap was not adopted.
- Present circuit with 1 pF of pad and source capacitance on each input pin
  in the bench, as the bias pin already had: fast_cold 58.0 min, typ 55.6 min,
  slow_hot 53.0 min and slow_cold 55.5 min, all through, with mean errors
  of 0.0002 to 0.0041 FS (slow_cold), int1 peaks up to 0.304 V, int2 peaks
  up to 0.224 V, 0.391 mW at typ, and every dout edge 0.24 to 0.58 ns after
  a clock rise. This is the deck that CI runs.

The bench input had been a 10 kohm source into the switch junctions alone,
about 10 fF, which each p1d edge tied to the 2 pF of Cs1. A real input pin
carries pad and wiring capacitance, and the deck now gives each input 1 pF.
Whether the stops came from that node is not known, since fast_cold stopped
once at vinp and once at ibias. A run that goes through says nothing about
the next change of netlist or options: every such change moves the stops,
and the four corners must be run again. The 30 minutes a
corner that the plan aims at is not reached. Device evaluation of the kit
flip-flops at every clock edge sets the run time (section 4), and reltol
1e-3, which would take about 31 minutes, lets held latches flip (section 3).

19. OTA1 flicker noise
======================

OTA1's input flicker noise was 141 nV/rtHz at 1 kHz at typ and 167 at
slow_hot (ota1_noise), which left the modulator near 79 dB at slow_hot. The
input pair carried about 90% of it and the NMOS loads most of the rest. The
pair is now 208 um/1.45 um (300 um^2 a side, five times the area) at
0.36 uA per square, the loads 69 um/6 um (four times the area), the tail
104 uA, Cc 6.9 pF and the nulling resistor 3.0 kohm. The flicker noise at
1 kHz is now 58 to 80 nV/rtHz over the four corners (80.1 at slow_hot), with
a thermal plateau of 10.7 nV/rtHz at slow_hot. Four failures were met on the
way.

- A first sizing of the pair alone (294 um/1.225 um, loads 69 um/6 um)
  left 45.0 degrees of p1 phase margin at ff, 105 C, 1.08 V, because the
  first-stage node got heavier while the output-stage gm fell when hot. The
  nulling resistor went from 2.5 to 3.0 kohm. Above about 3 kohm the zero
  moved past the output pole and the typical GBW jumped to 27 MHz, so the
  crossing keeps 56.8 degrees on the product network (int1_loop), not 60.
- With the loads at 6 um and the first-stage CMFB diodes left at 3 um, the
  first-stage common mode sat 46 mV low and Iq fell to 24 uA, because the
  threshold shifts with length. The diodes are now 6 um long as well, which
  gives Iq of 26 to 29 uA.
- Output NMOS 1 um long lowered the output common-mode loop gain at
  y1 = +-0.4 V to 19.25 dB at slow_hot (ota1_cm_swing). At 1.5 um it is
  20.2 dB.
- Loads 8 um long pushed the first-stage CMFB pair to 10 mV above saturation
  at ff, 105 C, 1.08 V, so the loads stay at 6 um.

20. OTA1 slew read low with the large pair
==========================================

With the pair of section 19 ota1_op read 8.0 V/us at slow_hot and 9.4 at
typ, and about 30 sizings of pair, tail and Cc moved the reading with the
small-signal speed, not with I_tail/Cc (15 V/us for this design). The slew
copy in the bench drives the pair through a divider with 1 pF across each
resistor, while the new pair's gate capacitance is about 2 pF. The step at
the pair was divided down to roughly half, the pair was only partly steered
over the 20% to 80% window, and the bench read a closed-loop linear speed.
The earlier pair (about 0.4 pF) read 10.3 V/us at slow_hot on the same bench,
also below its I_tail/Cc of 13 V/us. The capacitors across the divider are
now 10 pF, five times the pair's input capacitance, which is what the bench
intends. The earlier OTA1 then reads 12.7 V/us at slow_hot and the present
one 12.3 (14.1 at typ). The row's limit of 10 V/us is unchanged, and the
locked settling row (int1_step) judges the integrator's large-signal step on
its own network, 148 ns at slow_hot.

21. Loop benches on the product networks
========================================

The loop benches had their own copy of the integrator networks, without the
output and y1 wiring, the DAC-path rppd and the bottom-plate loads, and with
other switch sizes. integrator1 is now int1_net plus ota1, as integrator2 was
already int2_net plus ota2, and the four loop benches instantiate these
networks with y1 loaded by the whole second integrator and y2 by the
comparator. Each bench measures p2, p1 and reset and reports the lowest
margin. Three problems were met.

- With its clock at p1 and equal inputs the comparator's operating point
  settled at the latch's metastable point (both outputs at 0.598 V), even
  with a 10 mV offset or a starting hint. The benches hold the comparator
  clock low, so it loads y2 in its reset state.
- The split and whole copies of the OTA2 common-mode bench agree to a few
  nanovolts, and the first-integrator loop bench's operating point sits a
  few microvolts from vcmi at some corners. signoff read both as figures
  with a missing unit prefix, so both bench entries list them under
  as_printed. The first OTA2 bench had rounded its figure to 1 uV instead,
  which hid real values and was taken out.
- At typ in p1 a break at the OTA1 output gives 82.6 degrees and a break at
  its input 81.3. An ideal test loop gives the same figure at both points,
  so the difference is taken to be reverse transmission through the OTA.
  The benches break at the output, as before.

With the OTA1 of section 19 the lowest OTA1 margin is 56.8 degrees in p1 at
ff, 105 C, 1.08 V (the earlier OTA1 gave 55.2 there on these benches), and
70.3 degrees at slow_hot among the sign-off corners.

22. Bias and OTA2 at the fast, hot, low-supply crossing
=======================================================

At ff, 1.08 V, 105 C (a crossing run outside CI) the bias input diode sits
42 mV above its saturation voltage and the OTA2 replica diodes 26 and 27 mV,
against the 50 mV row. A diode sits at its own Vgs, which in weak inversion
when hot is barely above its Vdsat. Its output conductance there was 0.40/V
against 0.37/V deeper in saturation, so the reading is right. At ss, -40 C
with best-case passives vcmi, the mirrored bench current in one rppd
resistor, follows the sheet resistance down to 0.244 V against its 0.25 V
bound.

A mend was built and then taken out again. The bench current entered the
bias block through a cascode like the outputs', with an NMOS follower
driving the mirror gates and 4.5 pF as the loop's dominant pole. OTA2's sink
replica sat under its own cascode with a follower and a 0.6 pF pole, and its
cascode-gate replica ran at four times the cascodes' density. vcmi was a
quarter of the supply from four 33 kohm rppd units. At the crossings this
gave 76.8 mV (bias), 64.4 mV (OTA2) and vcmi of 0.27 to 0.33 V, and every
bias, OTA2 and comparator row held at the four corners. With the OTA1 of
section 19, however, int1_step at fast_cold and ota2_cm_loop at slow_cold
found no operating point: gmin stepping, source stepping and the transient
operating point all failed. With the plain bias input diode back and only
the vcmi divider kept, int1_step at fast_cold still failed the same way,
while the earlier bias and OTA2 ran both benches. The whole-circuit run at
fast_cold with the mend stopped with "timestep too small" at 20.02 us
(section 18). The bias block and OTA2 are therefore as before, and the three
crossing misses stay listed in signoff/pending. The failures came before
the floating-plate cause of section 23 was found, and whether the same
bench-only paths would let these benches converge with the mend in place was
not tried.

23. No operating point in int1_reset at slow_cold
=================================================

After integrator1 was split into its network and OTA (section 21), with no
device changed, int1_reset at slow_cold found no operating point: gmin
stepping, source stepping and the transient operating point all failed, and
the node voltages went to nan. Raising the iteration limit (itl1 1000) or the
gmin and source steps (100 each) did not help. The plates of the bench's
next-stage sampling network float while p1 is low, held only by switch
leakage, which at -40 C leaves them nearly without a DC path. Bench-only
1 Gohm paths from these plates to vcmi (0.5 ms with the plates) let dynamic
gmin stepping converge at every corner, and the figures moved by less than
0.01 mV.


24. One device a finger in the extraction
=========================================

Magic writes one device for every drawn finger, so the first extraction of
the drawn OTA1 held 185 MOS devices where the schematic has 31, among them
52 for the tail alone. Every device is evaluated at every Newton iteration
of the whole-circuit run, which already takes 53 to 58 minutes a corner
with about 600 MOS, so the extra 154 devices would have lengthened it by
about a quarter. layout/merge_fingers.py merges the fingers that share all four nets,
length and finger width into one device with the summed width, ng set to
their count and summed junction areas and perimeters, which is how the
schematic writes them, and leaves out the dummies whose four terminals sit
on one rail. The signed-off extraction is that merged netlist, with every
wiring capacitor of Magic's unchanged (1337 fF).

25. Finger counts of the drawn OTA1
===================================

The arrays need finger counts that divide into their patterns. The input
pair went from 26 fingers of 8 um to 16 fingers of 13 um, four units of four
a side in the ABBA and BAAB rows, and the CMFB2 pairs from 5 fingers of
10 um to 4 fingers of 12.5 um. Two other splits were tried and taken back.
The output NMOS drawn as six 1.5 um fingers (for a mirrored row) lowered the
class-AB quiescent current from 27.8 to 25.5 uA at typ through the
narrow-width shift, which moved the output common mode: ota1_cm_swing read
23.4 mV at typ and 23.8 mV at fast_cold against its 20 mV row. The CMFB2
tails drawn as two 2.5 um fingers lowered the output common-mode loop gain
to 19.5 dB at slow_hot against its 20 dB row. Both now keep their schematic
fingers: the output NMOS three 3 um fingers in a common-centroid row that
is not mirrored, the tails one 5 um finger either side of their diode.
ota1_cm_swing then reads 14.2 mV at fast_cold and 20.25 dB at slow_hot.

26. GBW above its window without the estimated wire loads
=========================================================

The extraction replaces OTA1's estimated wire loads, 120 fF on each output
among them. Without them the schematic read 22.28 MHz of loaded unity-gain
bandwidth at typ, and the extraction with the final fingers 22.33 MHz,
both above the 22 MHz edge of the typical window (21.94 MHz before). The
extracted output nets carry 105 to 110 fF. The Miller capacitors went from
68 um to 70 um a side (6.9 to 7.35 pF), which gives 21.33 MHz at typ on the
extraction, 11.7 V/us of slew at slow_hot (row at least 10) and 152.8 ns of
settling at slow_hot (row at most 180).

27. No reset operating point in int1_loop with the extracted OTA1
==================================================================

With the extracted OTA1, int1_loop at slow_cold found no operating point in
its reset state: gmin stepping, source stepping and the transient operating
point all failed, while p1 and p2 converged. The schematic ran the same
bench. The left plates of Cd2 in the second integrator float while p1 and
both DAC phases are low, joined to each other by the p1d switch and held
only by switch leakage. Dropping the extraction's junction areas also let
the bench converge, and dropping its floating resistor-body nets did not, so
the bench was on the edge rather than the extraction wrong. Bench-only
1 Gohm paths from the two plates to vcmi (0.25 ms with Cd2) let every state
converge at every corner, and at slow_cold p1 and p2 read the same margins
as without them (92.28 and 98.17 degrees).

28. Drawing faults met in the first layout
==========================================

The first GDS from the script passed LVS and failed the kit's deck in three
places. The ntap1 strips of the input pair's guard ring overlapped at the
corners, where their contact columns merged into bars (CntB.a and CntB.b);
the ring's sides now stop short of the top and bottom strips and Metal1
closes the gaps. The Via1 cuts along each tap strip landed on the cuts of
the source strips above it and merged (V1.a and V1.b); a tap cut is now left
out within 0.7 um of a source strip. The 1 um ntap1 strip under each PMOS
row came within 0.13 um of the first track's landing pads (M1.b); the
tracks now start 1.2 um above the tap.

29. Benches that stay on the schematic
======================================

The extraction is one flat subcircuit, so benches cannot probe OTA1's
devices in it or break its loops between its sub-blocks. ota1_amp and
ota1_cmfb1 are therefore cells of their own beside ota1: ota1_op reads the
saturation margin and the quiescent current from a second OTA1 built from
them, and int1_reset probes the tail and pair of such a copy. The loop
benches at first broke the loops between the schematic sub-blocks as well.
They now use ota1_open, which layout/break_loops.py writes from the
extraction by moving the gates of the two loads to a port vc1_load and the
gates of the two CMFB2 pairs to a port vavg_sense, with all wiring left on
the driving side. Tied together the ports give the extracted OTA1 again:
the open copies agree with the whole one to 2e-6 mV in ota1_cm_loop and
3e-7 mV in ota1_cm_swing. The output loop margin reads 60.2 degrees at
slow_hot on the extraction against 61.1 on the sub-blocks, and the output
loop gain at 1 kHz at full swing (ota1_cm_swing) is the same to 1e-4 dB. ota1_offset was to
stay on the schematic too, but signoff measures its locked row only on a
bench that holds ota1, so it runs on the extraction. Each merged device
there is one instance with the schematic's size and takes one mismatch
draw, as in the schematic.

30. Floating resistor bodies in the extraction
==============================================

Magic gives the body of each rppd resistor a net of its own, which only
capacitors and a 1e15 ohm tie to ground touch: about 100 fF to substrate
for each averaging resistor and 0.74 fF for each nulling resistor. That
capacitance loads nothing in the simulation, and at slow_cold int1_step
reaches its operating point only through ngspice's transient fallback,
which signoff notes. Folding each body's capacitance half onto each
terminal of its resistor, the lumped pi model, let int1_step converge
directly (settling 146.1 ns at slow_cold against 147.9 ns, and 153.3 ns
against 152.8 ns at slow_hot), but int1_loop
then found no operating point in p1 at slow_cold, although the folding
changes nothing at DC beyond the four isolated nodes. The loop bench's
operating point at slow_cold is on the edge (section 27), and the cause was
not found in the time, so the folding was not adopted and the bodies stay
as Magic extracts them (signoff/pending).

31. Faults met in the drawn block's checks and benches
======================================================

The first version of layout/kit_rules.py found no wide-line break between
two wide lines. Each wide part lies on its own line's edge, and with
KLayout's default shielding that edge hid the neighbour; the space check
now runs with shielding off, and a test with two 0.5 um Metal2 lines
0.23 um apart keeps it so. The kit's own deck still passes that case
(signoff/pending). As a command bench, kit_rules was refused because it did
not read $SIGNOFF_NETLIST; it now checks that every port of the simulated
ota1 is labelled in the GDS it measures, so that the figures belong to the
cell that is simulated. The first ota1_drawn_loop compared the phase name
as a string in its control loop, which ngspice reads as vectors, so both
passes ran with Cs1 and Cs2 connected together and printed equal margins;
the loop now runs over numbered states, and p1 and p2 read apart (66.2 and
65.7 degrees at slow_hot in that run).

32. Block decks of the model bench
==================================

comp_offset, the comparator's offset from a slow ramp, first ran with
ngspice's default options and stopped with "timestep too small" at the
node clk after 43 us, at a clock edge of the kit-cell loads. With
second-order gear, reltol 1e-4, 1 fF on every node and a 2 ns maximum
step, the settings that keep the whole-circuit run going, it ran through,
and the ramp was shortened to 40 periods each way (1 mV a decision) to keep
it near half a minute. int1_caps first lost its capacitances between
analyses, because ngspice drops the vectors of a plot when the next
analysis starts, so each result is now held as a variable. The spectrum
that ota1_noise writes for the model came out empty at first: after a swept
.noise analysis the current plot is the integrated one, and the deck now
steps back to the spectrum before writing it. ota2_slew first held the
common-mode node through the 1e15 H choke of ota2_op and stopped with
"timestep too small" at its first step; shrinking the choke after the
operating point left the slow_hot run starting away from it, with the
outputs still moving when the step came. The node now takes the same DC
level through 1 Gohm, which holds it through the 400 ns step, and the bench
runs at every corner.

33. Spectrum estimate of the model
==================================

With the plain mean taken out before the window, one tone phase of the
ideal loop read 79.1 dB instead of 83.1 dB. The loop's first bits are off
by one sample at start-up, which moves the record's mean, and the window
turns that mean into a lobe over the lowest bins. Taking out the
window-weighted mean clears the lobe exactly. The four tone phases were
first 0, pi/2, pi and 3 pi/2, but the ideal loop is odd, so they gave only
two bit patterns (85.3 and 83.1 dB); they are now spread over half a period
(0 to 3 pi/4), which gives 84.9 dB for the ideal loop.

34. Loop-error line of the noise budget
=======================================

The model prints the line for integrator 2, the comparator, settling and
gain errors as the in-band noise of the loop with every non-ideality but no
noise source, less that of the ideal loop. Both are deterministic
quantization patterns, and any small change of the loop moves the pattern
noise by about a tenth. Over eight tone phases the scatter is still about
6e-12 V^2, and at every sign-off corner the line came out below zero
(-0.7e-11 to -1.3e-11 V^2): the loop's own errors are below what this
difference can resolve. The line is printed as it is, not set to zero. With
the planted Ci1 fault it reads 1.3e-10 V^2, so a real loop error shows.

35. Stock flow of sd_ctrl
=========================

With 30% utilisation the flow made a 42 um core, and the stock power grid's
TopMetal stripes did not fit it (PDN-0185). The die is now fixed at
100 um and the core at 60 um. The reset test's patched copies of the RTL
first reported none of the late-clock cases: the RTL has no timescale, so
in Icarus a delay of 250 in the patch meant 250 s and its condition never
held. The test now adds a timescale to its copy, and all seven outputs are
caught after reset, after a short rst_n pulse and with a late clock.

36. Benches of the reference design's choices
=============================================

The telescopic stage's ideal cascode gates were first searched from
vdd - 1.05 V upwards, and the best margin ended on the range's edge
(-31 mV at typ); the range now starts at ground, the lowest gate voltage
that can be built, and the best PMOS gate lies inside it. The copy of OTA1
with every device 18 times wider and its compensation unchanged went flat
from 10 to 50 MHz and then lost its phase; scaling Rz alone, or Cc and Rz
together, still left it unstable at the cold corners, because nodes that
run at a fixed current density keep their pole frequencies. That is the
finding the bench reports, and the copy was not redesigned. As in
int1_caps, the loop figures first vanished at each new operating point and
are kept as variables, and the states are numbered because ngspice compares
words in an if as vectors.

37. CI time
===========

With the model's block simulations inside mod_dc and the model bench and
its fault added, CI took 68.6 minutes on commit 0c5c8bd and 70.3 minutes on
commit ab607d3, against the 70 minutes that the plan allows. The four
mod_dc corners set the time. With the same transistor deck they took 51.1
to 56.4 minutes in the CI run of commit 6ef183c and 61.0 to 65.1 minutes
in these two runs, so most of the rise is the machine running slower; the
block simulations add 2.0 to 2.3 minutes and the model fault about
2.5 minutes at the end. Listing mod_dc first gained 17 s. Not yet tried:
trap integration, which ran the first cut's corners in 41 to 43 minutes but
needs all four corners run to the end again.

38. Event-driven idle logic and the step penalty
================================================

The long runs simulate the idle part of sd_ctrl (synchroniser, counter and
their gates) as XSPICE primitives, written from the Yosys netlist by
flow/json_to_mixed.py, while every cell that drives a pin of sd_ctrl, reads
clk, q or p2d, or is a latch stays on kit transistors. Any XSPICE instance
had cost nearly twice the accepted time points of the transistors. The
cause is in ngspice itself: with an 'A' device anywhere in the circuit it
lowers trtol from 7 to 1 for the whole circuit ("Reducing trtol to 1 for
xspice 'A' devices" in the log), and it does so over an .options trtol
too, so every truncation-limited step shrinks. A five-line RC deck with a
2.56 MHz pulse source gave 4513 accepted points alone and 5964 with one
d_pullup on an open node, and exactly 5964 alone with trtol=1. The control
variable xtrtol sets the value kept instead, and `set xtrtol=7` in
mod_dc.sp gives the pulse deck its 4513 points back. The primitives
integrate nothing, so the default tolerance serves them.

The attempts, each a 40-cycle copy of mod_dc at typ on one thread beside
three to five other simulations:

=====================================================  ========  ====================
Copy                                                   Time      Accepted points a
                                                                 cycle
=====================================================  ========  ====================
sd_ctrl on transistors, bench clock a pulse source     321 s     616
sd_ctrl on transistors, clock a smooth tanh of a sine  stopped   618, "timestep too
with the same 1 ns edge, so that no source sets a                small" at 7.71 us,
breakpoint                                                       a falling clock edge
idle logic event-driven, pulse clock, xtrtol 7         190 s     618
=====================================================  ========  ====================

The smooth clock was meant to keep breakpoints, and with them the
restarted steps, away from the converting cycles; it gained no points and
stopped where the pulse source's breakpoint would have cut the order to
one, so the bench keeps its pulse source. The event-driven copy converted
the same 20 bits after release as the copy on transistors, with the release
0.16 ns apart and y1 within 0.14 mV.

On the whole 222 cycles at typ, side by side with 5 to 13 other simulations,
the transistor run took 20.6 minutes with the idle logic event-driven and
49.1 minutes with every kit cell on transistors, and their input estimates
agreed to 1.4e-6 FS. In the CI run of commit b5e6ce9 the four corners took
32.2 to 33.9 minutes each, so the same deck ran a third slower there than
beside more simulations the day before; the mod_dc minutes follow the CI
run. Trap integration was not tried on the mixed view, and its run with
the smooth clock was stopped unfinished once the trtol cause was found.

For the bridges to see no edge while converting, the reset path now runs
from a gated clock: the synchroniser and the counter take clk through a
latch and an AND gate, enabled while int_rst is high, so their clock stops
one cycle after the integrators are released. This also keeps seven
flip-flops from switching on every cycle of the conversion.

39. SNDR known answers against mutations
========================================

A mutation run of the SNDR and sinc2-mean code had 13 of 48 mutations pass
the tests: the known answers used in-band tones only, and the bitstream
check accepted anything from 83 to 87 dB. The tests now pin closed-form
answers to 0.01 or 0.02 dB on a shaped out-of-band spectrum rising like a
second-order noise transfer function from one bin past the band edge, on
equal tones either side of the band edge, on tones right beside the signal's
lobe (which weigh the noise under the lobe), on a tone half a bin off, on
the window's sidelobe floor, on a start-up offset, and on the model's tone
phases. The window shares they use are typed into the tests, not taken from
the code. In a run of 66 mutations (window type, lobe width, noise under
the lobe, band edge, non-coherent tone, spectrum scaling, checks and the
sinc2 mean), 41 survived the old tests and 3 survive the new ones, all
equivalent: counting the band from bin 0 and doubling bin 0 change nothing
because the window-weighted mean leaves bin 0 empty, and normalising the
sinc2 weights by the square of their peak equals normalising by their sum.
The ideal bitstream's 84.353 dB is a regression figure of the noise-free
loop, not a closed form.

40. Benches driven by their real neighbours
===========================================

The benches that fed a block from ideal sources now take the IP's own
blocks around it. Rows that moved, worst corner before and after
(`signoff sim` runs of the old and new decks):

=====================  ====================  ====================
Row                    Before                After
=====================  ====================  ====================
ota1_cmfb_pm (locked)  60.2 deg, slow_hot    63.5 deg, fast_cold
ota1_offset (locked)   0.99 mV               1.12 mV
int2_a2                0.4995 to 0.5006      0.4991 to 0.5004
int2_kick              -112 mV, typ          -122 mV, fast_cold
int2_settle            0.056 %, slow_cold    0.066 %, slow_cold
ota2_cm_split          0.0003 mV             0.038 mV, typ
=====================  ====================  ====================

OTA1's benches take vcmi, vcmo and ib1 from the bias block, one block for
each copy of OTA1 because a block has one ib1 sink. ota1_cmfb_pm rose
because in reset the summing nodes now sit on the bias block's vcmi
(25 kohm and 10 pF) instead of a stiff source shared by three copies, and
OTA1's current-dependent figures fell by about 4% at slow_cold, where the
real ib1 is 9.65 uA. Removing the ideal vcmo also removed a kit cap_cmim
that took a mismatch draw ahead of OTA1, so the 30 offset samples are a new
draw; a copy of the old deck with only that capacitor removed gives the
same samples to 1.3 uV. The bias block is placed after the device under
test so that later changes to it do not draw OTA1 again.

int2_step runs the whole loop held open at the comparator: clkgen from the
bench clock, the first integrator with the extracted OTA1, the second
integrator, the comparator as its load, and the kit cells of sd_ctrl for
the DAC selects and int_rst. Its first sequence held q = 1 while y2 fell
from +0.25 to -0.25 V, and a2 read 0.1% low, because OTA2's finite-gain
leak follows the y2 each step starts from; the cycles are now ordered so
that both the decision and the starting y2 sum to zero in the a2 sum. With
the whole sd_ctrl and a 0.5 ns maximum step it took 6.4 minutes a corner;
a 2 ns step gave the same figures (1e-5 on a2 and b2), and the four kit
cells of the DAC selects with one flip-flop for int_rst bring it to about
2.6 minutes. ota2_cm_split rose because the split copy's differential
output settles at DC only to the solver's tolerance through its 1e15 H
paths; tighter tolerances moved it between 8 and 166 uV. The model now
takes a2 and b2 from an AC capacitor bench (int2_caps), as it takes a1:
the loop applies OTA2's finite gain itself, so the charge-transfer figures
would count it twice, and the whole-loop int2_step would add minutes to
every model and mod_dc run.

41. Planted fault and the mixed-view writer
===========================================

The first CI run with the mixed view of sd_ctrl failed in the fault phase:
the planted short-reset fault (a count of 15) synthesised to an
sg13g2_nand2b_1, which flow/json_to_mixed.py had no event-driven form for,
so the fault's build stopped before the logic bench could catch it. The
writer now builds the kit's compound cells (inverted inputs, and-or,
or-and and the multiplexer) from a few XSPICE primitives, with the cell's
Liberty delay on the last one, and stops on any other cell by name. A test
writes a small netlist with a compound cell, and the patched copy builds
and fails the logic bench with 66 failures.

42. Input sampling at slow_cold
===============================

At ss, -40 C and 1.08 V both devices of the input transmission gate (wn
4 um, wp 8 um, gates on p1d and p1db) sit near threshold around mid-rail.
One gate, fully driven with 10 mV across, measured 6.7 kohm at 0.50 V,
18.7 kohm at 0.55 V and 9.4 kohm at 0.60 V, against 0.86 kohm at 0.35 V
and 0.63 kohm at 0.85 V. Cs1's bottom plate starts every p1 at a reference level and
settles to the input through the 10 kohm source and this resistance, so
what it holds at the p1d fall depended on the input. int1_sample read
errors of 1.3 to 16.7 mV after +vref, 10.7 mV peak-to-peak from a straight
line (model bench of commit e5ff45d at slow_cold, a separate `signoff sim`
run; 96 uV at typ). The loop turns this
into the S-shaped DC transfer of section 9 and, for a tone, into its third
harmonic. No bench showed it as a failure: the model had no input sampling
term, its tone at 4.96 kHz put the third harmonic at 14.9 kHz outside the
band, and mod_dc converts +0.25 FS only, where the 0.0041 FS error sat
inside the mean and agreement rows. With the int1_sample curve in the model
and the tone at 2.62 kHz, model.sndr_db at slow_cold was 52.36 dB (typ
81.76 dB), in the same run.

The input switches now keep the transmission gate and take their gates
from clkboost, which follows p1d and p1db to the rails and about 3 ns
later steps gn up and gp down by about 0.15 vdd through a capacitor, so
that both devices stay on near mid-rail at 1.08 V while no device sees more
than the kit's 1.6 V at 1.32 V. The steps that were tried, in separate
runs of the single-ended network with ideal phases (exploration copies,
not product benches) and then of int1_sample:

- Ideal gate levels, NMOS alone 0.2 V beyond the rail: no gain, because the
  PMOS is still weak above mid-rail. Both gates 0.15 to 0.2 V beyond their
  rails: the bend falls below 60 uV and the model SNDR is unchanged.
- A first booster timed from two inverters boosted before its pull-up had
  reached vdd and left gn at 0.74 V at slow_cold; the boost is now timed by
  a 29 kohm and 150 fF delay, as the clock generator's delays are.
- Taking the step back as p1 falls made the DC-weighted bend 27 uV at
  slow_cold in the exploration copy; taking it back as p1d falls, after
  the top plate has opened, and with a smaller step, gave 4.6 uV.
- With the 4 um and 8 um switches, int1_sample gave 79 uV peak-to-peak at
  slow_cold and the model 81.17 dB there. A step of 0.17 vdd (1.55 V on
  the switch gates at fast_cold) gave 51 uV. Switches twice as wide, with
  the booster scaled to the load, gave 14 to 28 uV at 1.53 V.

int1_caps used to reach Cs1 through the input switch with static phases.
The boosted gate floats in a DC operating point, so at slow_cold it read
a1 = 7e-5 and the model 14.77 dB; int1_caps now reaches Cs1 through the
DAC switches. int1_sample's operating point fails at slow_cold without
KLU, so it runs with KLU. Tightening it to vntol 1e-9 and chgtol 1e-17 moved
the held errors by at most 0.1 mV, nearly a straight line, and doubled
the run, so it keeps the default tolerances at reltol 1e-4. Reading a
sample after -vref as the mirror of one after +vref halves its cycles,
from 4.5 to 1.3 minutes a corner.

With the mended switch the model bench's input sampling line, the
noise-free loop with the measured curves less the same with their straight
lines, read between -2.0e-11 and +1.7e-11 V^2 over the corners in the CI
run of commit f497e39: a bend of 6 to 28 uV adds less than the scatter of
two deterministic patterns. Scaled up in the loop, the slow_cold bend gave
3.9e-11, 4.2e-11 and 4.3e-11 V^2 at 0.3, 0.8 and 2.8 mV peak-to-peak once
scaled back by the square of the factor, and the common part of the two
curves carried 3.2e-11 of it. The line now scales any bend below 1 mV up to
1 mV. On the same block runs it reads 1.73e-11 V^2 at slow_hot and
4.23e-11 at slow_cold, above its 1.0e-11 budget line, while the sum of the
terms stays within 80 dB and model_sndr gives 81.95 dB at slow_cold.

43. Whole-circuit run with the booster
======================================

The first mod_dc runs with clkboost stopped with "timestep too small" at
fast_cold (cycle 39) and in one point of the slow_cold transfer (cycle 5),
both in the nanoseconds after p1 rises. In a record of every node up to
one of these stops, the fastest nodes were the comparator's regenerating
outputs and the input of the clock generator's slow delay inverter for
p1d, not the booster. rshunt (1 Tohm a node) let the fast_cold run through
its 222 cycles, but another transfer point (slow_cold, -0.6 FS, cycle 18)
stopped with it. With cshunt raised from 1 fF to 2 fF that point ran through
20 cycles, as it did at trap integration, and the next CI run took all four
corners through. Both shunts stay in the deck.

The booster costs time: a 30-cycle copy of the typ transistor run took
30515 accepted points, against 25801 for the circuit before the change and
25736 with the wider switches driven from p1d and p1db directly, 18% more,
and 358 s against 306 s for the circuit before, side by side. The extra points sit at the p1d edges and at the boost step 3 ns
later; weaker step drivers, a faster reset of the delay node and a
variant that starts the pull-up at p1 and steps 1 ns after p1d all gave
30100 to 30700 points. In the CI run of commit 5b6bd4e each mod_dc command
took about 51 minutes, near its 53-minute limit, so mod_dc now has 77. In
the CI run of commit f497e39 the same commands took 24.6 to 25.7 minutes
and the whole CI 147 core-minutes: the same deck's time moved by a factor
of two between the two runs on this machine, and at the slower pace a
two-core machine would need more than the 120 minutes that CI allows.

In that CI run int1_step and int1_reset failed their operating points at
slow_cold (the transient operating point stopped at ibias), as int1_sample
had before it took KLU. Both now run with KLU.
