int2_step: integrator-2 coefficients a2 and b2 from charge steps
* ==============================================================================
* int2_step.sp        integrator-2 input and DAC weights
* ==============================================================================

.include ../ip/integrator1.spice
.include ../ip/integrator2.spice

* ------------------------------------------------------------------------------
* Conditions
* ------------------------------------------------------------------------------
.param period = 390.625n
.param edge   = {period/4}
.param tstop  = {26.5*period}
.csparam period = {period}
.csparam edge   = {edge}
.csparam tstop  = {tstop}

* ------------------------------------------------------------------------------
* Supply, bias and references
* ------------------------------------------------------------------------------
vsup   vdd      0        {vdd}
iib    vdd      ibias    10u
rib    vdd      ibias    100meg
xcib   ibias    0        cparasitic c=1p
xbias  ibias    vcmo     vcmi ib1 ib2 vdd 0 bias

vrp    refp_src 0        0.85
vrn    refn_src 0        0.35
rrp    refp_src refp     50
rrn    refn_src refn     50

* ------------------------------------------------------------------------------
* Clock and reset
* ------------------------------------------------------------------------------
* int_rst comes from a kit flip-flop, as in sd_ctrl, whose input the bench
* raises in cycle 15, so that the integrators are released on the p1 edge of
* cycle 16, which is c0 below. rst_n clears the flip-flop from the start.
vck    ck_src   0        pulse(0 {vdd} {edge} 1n 1n {period/2 - 1n} {period})
rck    ck_src   clk      100
vrs    rs_src   0        pwl(0 0 50n 0 51n {vdd})
rrs    rs_src   rst_n    1k
vrl    rl_src   0        pwl(0 0 {16*period} 0 {16*period+1n} {vdd})
rrl    rl_src   release  1k

* ------------------------------------------------------------------------------
* Input and decision, cycles c0 to c9
* ------------------------------------------------------------------------------
* y1 moves by a1 (vin - 0.5 d) in each p2, with d = +1 for q = 1 and a1 = 0.25.
* c0-c3   q = 1 0 0 1, vin = 0.5 d holds y1 at 0: b2
* c4-c5   q = 1 0, vin = +0.5 +0.25: y1 to +0.1875
* c6-c9   q = 0 1 1 0, y1 = +0.1875 +0.1875 -0.0625 -0.25: a2
* The a2 sum weights c6 to c9 by +1 +1 -1 -1. The decision and the y2 that
* each step starts from both sum to zero in it, so neither the DAC nor the
* leak of OTA2's finite gain reaches a2.
* The input for cycle k changes at k periods, in the middle of the previous
* p2, and settles through 10 kohm and its pad before p1. The decision changes
* 20 ns after the clock edge that opens p1, as the comparator's would.
.param vcm = 0.6
vip    inp_src  0        pwl(0            {vcm+0.25}
+                            {17*period}   {vcm+0.25}  {17*period+1n} {vcm-0.25}
+                            {19*period}   {vcm-0.25}  {19*period+1n} {vcm+0.25}
+                            {21*period}   {vcm+0.25}  {21*period+1n} {vcm+0.125}
+                            {22*period}   {vcm+0.125} {22*period+1n} {vcm-0.25}
+                            {24*period}   {vcm-0.25}  {24*period+1n} {vcm-0.125}
+                            {25*period}   {vcm-0.125} {25*period+1n} {vcm})
vin    inn_src  0        pwl(0            {vcm-0.25}
+                            {17*period}   {vcm-0.25}  {17*period+1n} {vcm+0.25}
+                            {19*period}   {vcm+0.25}  {19*period+1n} {vcm-0.25}
+                            {21*period}   {vcm-0.25}  {21*period+1n} {vcm-0.125}
+                            {22*period}   {vcm-0.125} {22*period+1n} {vcm+0.25}
+                            {24*period}   {vcm+0.25}  {24*period+1n} {vcm+0.125}
+                            {25*period}   {vcm+0.125} {25*period+1n} {vcm})
rip    inp_src  vinp     10k
rin    inn_src  vinn     10k
xcip   vinp     0        cparasitic c=1p
xcin   vinn     0        cparasitic c=1p

vq     q_src    0        pwl(0                    {vdd}
+                            {17*period+edge+20n} {vdd} {17*period+edge+21n} 0
+                            {19*period+edge+20n} 0     {19*period+edge+21n} {vdd}
+                            {21*period+edge+20n} {vdd} {21*period+edge+21n} 0
+                            {23*period+edge+20n} 0     {23*period+edge+21n} {vdd}
+                            {25*period+edge+20n} {vdd} {25*period+edge+21n} 0)
rq     q_src    q        1k

* ------------------------------------------------------------------------------
* Loop blocks, as in the modulator, open at the comparator
* ------------------------------------------------------------------------------
* The comparator loads y2, but its decision goes nowhere: the bench's q is
* gated into the DAC selects of both integrators by sd_ctrl's own kit cells.
xclk   clk p1 p1b p1d p1db p2 p2b p2d p2db vdd 0 clkgen
xint1  vinp vinn refp refn y1p y1n vcmi vcmo ib1
+      p1 p1b p1d p1db p2 p2b dac_hi dac_hi_b dac_lo dac_lo_b int_rst int_rst_b vdd 0
+      integrator1
xint2  y1p y1n refp refn y2p y2n vcmi vcmo ib2
+      p1 p1b p1d p1db p2 p2b p2d p2db dac_hi dac_hi_b dac_lo dac_lo_b int_rst int_rst_b vdd 0
+      integrator2
xcmp   y2p y2n p1 qcmp qcmpb vdd 0 comparator

* DAC selects and integrator reset
xdlo   dac_lo    q         p2d     vdd 0 sg13g2_nor2b_1
xdlob  dac_lo_b  dac_lo            vdd 0 sg13g2_inv_1
xdhi   dac_hi    q         p2d     vdd 0 sg13g2_and2_1
xdhib  dac_hi_b  dac_hi            vdd 0 sg13g2_inv_1
xrsb   int_rst_b clk       release rst_n vdd 0 sg13g2_dfrbpq_1
xrs    int_rst   int_rst_b         vdd 0 sg13g2_inv_1

* wire loads of the modulator
xwy1p  y1p       0       cparasitic c=30f
xwy1n  y1n       0       cparasitic c=30f
xwy2p  y2p       0       cparasitic c=20f
xwy2n  y2n       0       cparasitic c=20f
xwrp   refp      0       cparasitic c=50f
xwrn   refn      0       cparasitic c=50f
xwq    qcmp      0       cparasitic c=10f
xwdh   dac_hi    0       cparasitic c=20f
xwdhb  dac_hi_b  0       cparasitic c=20f
xwdl   dac_lo    0       cparasitic c=20f
xwdlb  dac_lo_b  0       cparasitic c=20f
xwir   int_rst   0       cparasitic c=20f
xwirb  int_rst_b 0       cparasitic c=20f

* Some internal nodes of the kit flip-flops carry no capacitance, and Newton
* fails there at clock edges, so cshunt puts 1 fF on every node.
.options method=gear reltol=1e-4 vntol=1e-7 itl4=100 cshunt=1e-15 klu

.control
save v(y1p) v(y1n) v(y2p) v(y2n) v(xint2.sump) v(xint2.sumn) v(vcmi) v(p1) v(p2) v(int_rst) v(vdd)
tran 0.1n $&tstop 0 2n
let vh = v(vdd)[0]
let half = 0.5*vh
let high = 0.9*vh
let y1 = v(y1p) - v(y1n)
let y2 = v(y2p) - v(y2n)

* release in cycle 16; elsewhere this measure fails and voids the run
let release_from = 16*period + edge
let release_to = release_from + period/4
meas tran t_release when v(int_rst)=$&half fall=1 from=$&release_from to=$&release_to

* y1 as Cs2 samples it, at the p1 fall of each cycle (fall 17 is c0)
meas tran y1c0 find y1 when v(p1)=$&half fall=17
meas tran y1c1 find y1 when v(p1)=$&half fall=18
meas tran y1c2 find y1 when v(p1)=$&half fall=19
meas tran y1c3 find y1 when v(p1)=$&half fall=20
meas tran y1c6 find y1 when v(p1)=$&half fall=23
meas tran y1c7 find y1 when v(p1)=$&half fall=24
meas tran y1c8 find y1 when v(p1)=$&half fall=25
meas tran y1c9 find y1 when v(p1)=$&half fall=26

* y2 as p2 starts to fall at the end of each cycle (fall 18 ends c0)
meas tran y2rst find y2 when v(p2)=$&high fall=17
meas tran y2c0  find y2 when v(p2)=$&high fall=18
meas tran y2c1  find y2 when v(p2)=$&high fall=19
meas tran y2c2  find y2 when v(p2)=$&high fall=20
meas tran y2c3  find y2 when v(p2)=$&high fall=21
meas tran y2c5  find y2 when v(p2)=$&high fall=23
meas tran y2c6  find y2 when v(p2)=$&high fall=24
meas tran y2c7  find y2 when v(p2)=$&high fall=25
meas tran y2c8  find y2 when v(p2)=$&high fall=26
meas tran y2c9  find y2 when v(p2)=$&high fall=27

* steps and weights; b2 takes out with a2 what little y1 is left in c0-c3
let step_c0_v = y2c0 - y2rst
let step_c1_v = y2c1 - y2c0
let step_c2_v = y2c2 - y2c1
let step_c3_v = y2c3 - y2c2
let step_c6_v = y2c6 - y2c5
let a2 = ((y2c7 - y2c5) - (y2c9 - y2c7))/(y1c6 + y1c7 - y1c8 - y1c9)
let y1_rest = y1c1 + y1c2 - y1c0 - y1c3
let b2 = (step_c1_v + step_c2_v - step_c0_v - step_c3_v - a2*y1_rest)/(4*0.5)
let y1_rest_mv = 1e3*y1_rest
let release_ns = 1e9*t_release

* settling of the largest step (c6, +0.22 V) 150 ns into p2
meas tran t_p2_c6 when v(p2)=$&half rise=23
let t_mid = t_p2_c6 + 150n
meas tran y2mid find y2 at=$&t_mid
let settle_150ns_pct = 100*abs(y2mid - y2c6)/abs(y2c6 - y2c5)

* lowest summing node against vcmi over the measured cycles
let sumlow = v(xint2.sump) - v(vcmi)
let sumlown = v(xint2.sumn) - v(vcmi)
meas tran sum_p_min min sumlow from=$&t_release to=$&tstop
meas tran sum_n_min min sumlown from=$&t_release to=$&tstop
let sum_min_mv = 1e3*min(sum_p_min, sum_n_min)

print release_ns y1_rest_mv
print step_c0_v step_c1_v step_c2_v step_c3_v step_c6_v
print settle_150ns_pct
print sum_min_mv
print a2
print b2
.endc
.end
