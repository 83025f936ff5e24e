.. ==============================================================================
.. design_review.rst    plan review findings and their coverage
.. ==============================================================================

==========================
elara-sigma design review
==========================

1. Findings
===========

The plan was read by reviewers who had no part in it, working concrete cases
by hand and by ideal difference-equation runs. A second reading added cases
S1 to S4. The first cut was then reviewed from its netlists, benches and
runs (R11 to R16), and the revised noise, CPU and verification budgets were
read once more (R17 to R20). Since OTA1 is drawn, the benches named below
simulate its extraction wherever they instantiate it. The table below gives each failing case, its
severity, the fix taken into the design and the bench or run that covers it
now.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The OTA1 noise line left out (1 + Cp/Cs1)^2 and the rise of en^2 GBW
       with temperature, which puts the total under 80 dB at slow_hot.
     - high
     - One bound on en^2 GBW (1 + Cp/Cs1)^2 at 105 C: en at most
       11 nV/rtHz, GBW 18 to 22 MHz at typ, Cc at least 1.25 pF.
     - ota1_noise (row ota1_noise, every corner; 10.8 nV/rtHz at
       slow_hot). The model bench prints each noise term beside its
       budget line at every corner, and
       tests/test_model_noise.py fails if the top-plate factor is dropped.
   * - R2
     - A DAC weight of 0.5 in integrator 2 costs 3 to 7 dB of SQNR, and Cd2
       floating in p1 makes the loop diverge. No mean row catches either.
     - high
     - Cd2/Ci2 = 0.25, Cd2 left plates shorted in p1 and switched to the
       references in p2d, Cs2 left plates shorted in p2.
     - int2_step (rows int2_a2 and int2_b2), whose a2 and b2 the model
       bench reads. tests/test_model_loop.py fails with b2 = 0.5 or an
       ideal SQNR below 83 dB.
   * - R3
     - A reset switch across Ci puts the PMOS pair's input at vcmo, where its
       tail leaves saturation, and recovery takes longer than the settling
       cycles.
     - high
     - Differential reset (summing nodes to vcmi, outputs shorted, nothing
       across Ci), released on a p1 edge after 16 cycles. The first cut
       showed that the summing nodes must also be shorted together (design
       notes, section 1).
     - int1_reset at slow_cold and slow_hot (rows int1_reset_tail and
       int1_reset_sum).
   * - R4
     - Nothing set the class-AB quiescent current, which a fixed level
       shift moves by 21 times over corners.
     - medium
     - Cross-driven class-AB stage with a first-stage CMFB to a replica level
       from ibias and a second CMFB for the output common mode.
     - ota1_op (row ota1_iq, within 2 times of typ at every corner),
       ota1_cm_loop (row ota1_cmfb_pm, lower of the two loops).
   * - R5
     - The model bench's own transistor run doubled the long runs, so CI
       would take 60 to 90 minutes.
     - high
     - A short model bench apart from the agreement bench, faults aimed at
       short benches, run times measured.
     - The model bench (block simulations and the model, about two
       minutes a corner) beside mod_dc, which runs the same block
       simulations and the model before its transistor run. The planted
       fault int1_ci1_unit aims at the model bench. CI time in the README.
   * - R6
     - The bottom-plate step at p2d kicks OTA1's output past 0.4 V and the
       summing node below ground.
     - high
     - DAC and bottom-plate path time constant of 5 to 10 ns by narrow
       reference switches.
     - mod_dc (rows int1_swing, int2_swing), int1_step (row
       int1_sum_dip), int2_step (row int2_kick).
   * - R7
     - Summing nodes and the switched-capacitor CMFB node have no DC path,
       so loop and noise benches start from a leakage-defined point.
     - high
     - Bench-only DC paths with a corner far below 1 Hz, a loop probe, the
       Sparse solver, and a bench figure for the operating point.
     - int1_loop, int2_loop (rows int1_loop_op and int2_loop_op). These
       benches and the two common-mode benches also read the voltage
       across every bench-only inductor, so an operating point that fell
       back to a transient one shows as an error.
   * - R8
     - 0.1% settling is finer than ngspice's default tolerances.
     - high
     - int1_step at reltol 1e-5, vntol 1e-9, chgtol 1e-17 and a 0.1 ns
       step, final value from p2 held 1 us.
     - int1_step (row int1_settle), tests/test_settling.py (0.1% at
       6.91 tau). A run at reltol 1e-6 at slow_cold gave 133.77 ns, the
       same as at 1e-5.
   * - R9
     - At ff, 105 C, 1.08 V the first-stage loads of OTA1 leave saturation.
     - medium
     - Output NMOS at 3 uA per square or more.
     - ota1_op (rows ota1_gain, ota1_sat) at the corners, and the crossing
       runs of doc/crossings.md, which give 62.3 dB and 72 mV at the
       crossing.
   * - R10
     - A textbook cascode mirror stacks two PMOS drops, 1.13 to 1.26 V
       needed at slow_cold.
     - medium
     - Low-voltage cascode mirrors with cascode gates from a separate
       branch.
     - bias_op, ota1_op, ota2_op (saturation rows at slow_cold and
       slow_hot).
   * - S1
     - Nothing sets the input common mode of OTA2 after reset, so switch
       injection walks it out of range over a long conversion.
     - medium
     - In p2 the shorted Cs2 left plates are tied to vcmo.
     - int2_cm (row int2_cm_return, 0.25 mV at worst).
   * - S2
     - A plain differential-pair output CMFB of OTA1 is fully steered at the
       swing of a -6 dBFS tone.
     - medium
     - The outputs are averaged through 800 kohm rppd resistors with
       150 fF across each before one pair on each side.
     - ota1_cm_swing (rows ota1_cm_swing and ota1_cm_swing_gain).
   * - S3
     - The loop benches named no clock phase, and a folded cascode is least
       stable in p1.
     - medium
     - Differential loops run in p1 and p2, common-mode loops in p1, p2 and
       reset, and each row reports the lowest margin.
     - int1_loop, int2_loop, ota1_cm_loop, ota2_cm_loop.
   * - S4
     - Neither the logic nor the user provided the 15 reset cycles.
     - medium
     - sd_ctrl holds int_rst for 16 running clock cycles after rst_n rises,
       with the counter cleared by rst_n.
     - logic_bench (rows logic_bench and logic_reset), whose testbench
       has short rst_n pulses and a clock that starts late.
   * - R11
     - OTA1 input flicker noise of 141 nV/rtHz at 1 kHz at typ and 167 at
       slow_hot leaves the modulator near 79 dB at slow_hot.
     - high
     - Pair 208 um/1.45 um and loads 69 um/6 um (five and four times the
       area), tail 104 uA, nulling resistor 3.0 kohm, Cc 6.9 pF and, since
       OTA1 is drawn, 7.35 pF (design notes, section 26).
     - ota1_noise on the extracted OTA1 (row ota1_flicker, at most
       90 nV/rtHz at every corner; 80.1 at slow_hot). The model bench's
       flicker line at every corner, and the noise budget in the
       datasheet, section 6.
   * - R12
     - The loop benches used their own copy of the integrator networks,
       without wiring, the DAC-path rppd and bottom-plate loads, and read
       2.7 to 4.1 degrees high.
     - medium-high
     - integrator1 and integrator2 are each a network plus an OTA, and the
       loop benches instantiate the product networks with the real next
       stage and report the lowest of p1, p2 and reset.
     - int1_loop, ota1_cm_loop, int2_loop, ota2_cm_loop at the four
       corners; the three crossings by hand (design notes, section 21).
   * - R13
     - The whole-circuit run gave no figure: second-order gear stopped at
       clock edges, and first order needs two to three hours a corner.
     - high
     - Second-order gear, reltol 1e-4, KLU, 5 ns maximum step and cshunt
       1e-15 in the mod_dc deck, the same at every corner, and 1 pF of
       pad capacitance on each input pin of the bench (design notes,
       section 18).
     - mod_dc at the four corners in CI (rows mod_mean_typ, mod_mean,
       int1_swing, int2_swing, power); a stop fails the run.
   * - R14
     - The mean code's tests passed a rectangular window, a window one
       cycle late and a wrong sampling instant, because every pattern
       repeated every 8 bits.
     - medium
     - Known-answer tests on 48 bits of -1 then 144 of +1 (0.745 with the
       triangular window, 0.5 rectangular), with dout changing after each
       clock edge, and every worst-of pick with the worst on each side.
     - tests/test_bitstream.py, tests/test_settling.py.
   * - R15
     - The comparator resolves 0.1 to 0.3 mV towards its previous decision
       at fast_cold and at ss with best-case passives.
     - low
     - None needed for 1 mV, which resolves right. A memory row holds it.
     - comp_delay (row comp_memory, previous decision at +-0.4 V, then
       the opposite 1 mV, at every corner).
   * - R16
     - The README's main job could not finish in its bench time and
       printed nothing while it ran.
     - medium
     - With R13 it takes about 50 minutes, and make typ says so and where
       its figures go before it starts.
     - README, section 3.
   * - R17
     - The thermal noise line multiplied en^2 by (1 + Cp/Cs1)^2 with the
       pair's Cgs inside Cp, although island charge never leaves the
       island.
     - high
     - Only the switched top-plate parasitic Cp_top multiplies the noise;
       the island's capacitance only lowers beta.
     - The model's thermal line, and tests/test_model_noise.py with a
       known en, Cp_top and island capacitance, which fails if the factor
       is dropped or the island is put in its place.
   * - R18
     - A wider pair at a fixed tail raises gm/Id and lowers the slew rate.
     - high
     - Pair grown in W and L at a higher density (0.36 uA per square) and
       a larger tail. The slew bench's 1 pF divider capacitors were small
       against the new pair's 2 pF and are now 10 pF (design notes,
       section 20).
     - ota1_op (row ota1_slew, every corner), ota1_noise, int1_step,
       int1_loop.
   * - R19
     - CI under 60 minutes does not fit, and a fault naming a mod_dc row
       would add two long waves.
     - medium
     - CI under 70 minutes, and no fault names a row of mod_dc.
     - The CI time recorded in the README.
   * - R20
     - With the model inside mod_dc, a failed block simulation would void
       the whole transistor run.
     - medium
     - Block simulations and the model run first in mod_dc, and mod_dc
       runs no .noise.
     - mod_dc is a command bench (model/bench.py) that runs the block
       simulations and the model before the transistor deck and stops on
       the first failure; the model bench runs the same chain.


2. Review of the met design and of the later steps
==================================================

With every row met, the landed design was read again from its netlists,
benches, extraction, model, logic and pending list (R21 to R32), and the
steps beyond the specification were read once (R33 to R37). The table gives
each finding and whether it is covered now or by a later step; "later"
means the design has not been changed for it yet.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R21
     - At ss, -40 C, 1.08 V the input transmission gate is nearly off
       between 0.5 and 0.6 V, and Cs1 misses the input by up to 12 mV at
       the p1 fall, which bends the DC transfer by millivolts.
     - high
     - Switch gates boosted 0.15 vdd beyond the rails (clkboost); the
       model takes the held-voltage curve, with a 2.62 kHz tone so that
       the third harmonic lies in band.
     - The int1_sample rows at every corner and crossing; model_sndr.
   * - R22
     - Rz is a fixed rppd while 1/gm2 moves about twice over PVT;
       ota1_pm is 57.1 deg at ff, 105 C, 1.08 V.
     - high
     - Later: a zero that tracks 1/gm2, and a CI row at that crossing.
     - Not yet covered.
   * - R23
     - No transistor run covers the swing of a -6 dBFS tone.
     - medium
     - int1_step from y1 = +-0.34 V (later); DC runs at +-0.6 FS.
     - The DC transfer reaches +-0.6 FS now; the int1_step cases come
       later.
   * - R24
     - Ideal elements stand in for the IP's blocks in several benches.
     - high
     - Each block driven by its real neighbours.
     - int2_step, int2_loop, ota2_cm_loop, comp_delay, comp_offset,
       clk_edges and the OTA1 and first-integrator benches, read again
       (design notes, section 40). ota1_drawn_loop keeps its 1 ohm
       switches until tgate is drawn.
   * - R25
     - vcmi tracks neither the PMOS threshold nor the tail's headroom.
     - medium
     - Later: vcmi from a replica of the input pair and its tail.
     - Not yet covered.
   * - R26
     - The saturation rows count diode-connected devices and check the
       others only at zero output.
     - low
     - Later: diodes left out, +-0.34 V swing cases added.
     - Not yet covered.
   * - R27
     - The drawn OTA1 is twice the area it needs, its wiring is not
       mirrored, its guard ring is open at the corners, and merge_fingers
       sums junctions by position.
     - medium
     - Later: the redraw.
     - Not yet covered.
   * - R28
     - The documents put 86 dB beyond this loop only without chopping.
     - medium
     - 86 dB is out of reach for this loop with 2 pF, chopped or not.
     - Datasheet section 9, README section 6 and signoff/pending.
   * - R29
     - 13 of 48 mutations of the SNDR and mean code passed the tests.
     - medium
     - A known answer on shaped out-of-band noise.
     - tests/test_model_sndr.py; the mutations run again, with the
       survivors in the design notes, section 39.
   * - R30
     - The DAC select and int_rst releases were timed against the next
       rising clock instead of the p1 rise.
     - medium
     - Both timed to the p1 rise of the same cycle, 4.41 ns after the
       clock.
     - flow/sd_ctrl.sdc, logic_flow (row logic_setup); the slow-Liberty
       pending row gives the cold cells.
   * - R31
     - make model failed on a fresh machine for want of matplotlib.
     - medium
     - requirements.txt lists every package the project imports.
     - make model in a clean clone with an empty HOME (README section 3).
   * - R32
     - On two cores the four mod_dc corners alone took over two hours.
     - high
     - The idle logic event-driven, ngspice's trtol kept at 7, CI held to
       about 200 core-minutes.
     - mod_dc at the four corners and the CI time in the README section 5
       (design notes, section 38).
   * - R33
     - Choppers at OTA1's outputs would pull the summing nodes 0.25 V down
       on every cycle.
     - high
     - Later, in the chopped mode: the first stage chopped only.
     - Not yet covered.
   * - R34
     - A 200-cycle sinc2 mean resolves 1e-4 FS only while the bitstreams
       agree.
     - high
     - The estimate u = Vref mean(v) + (y1(N) - y1(0))/(a1 N).
     - measure/estimate.py with tests/test_estimate.py; mod_dc prints it;
       the mixed and all-transistor runs compared on it (datasheet
       section 9).
   * - R35
     - Even an ideal input switch leaves a linear residue behind the
       source, and a boosted switch can exceed the device model's limits.
     - high
     - The spread from a straight line is judged; the boost scales with
       the supply.
     - int1_sample_spread and int1_gate_stress (1.6 V) at every corner.
   * - R36
     - A chop toggle or any cell that acts on every cycle behind a bridge
       would slow the run and stand as an ideal delay.
     - high
     - Only logic that holds still while converting is event-driven.
     - flow/json_to_mixed.py keeps every cell that drives a pin, reads
       clk, q or p2d, or is a latch on transistors; no fifth 222-cycle run
       in CI.
   * - R37
     - The chopped-mode SNDR goal and the offset bench as first planned
       could not be met or read.
     - high
     - Later, in the chopped mode.
     - Not yet covered.
