* ==============================================================================
* integrator1.spice    first integrator, shared input and DAC capacitor
* ==============================================================================

.subckt integrator1 vinp vinn refp refn outp outn vcmi vcmo ib1
+ p1 p1b p1d p1db p2 p2b dac_hi dac_hi_b dac_lo dac_lo_b int_rst int_rst_b vdd vss
xnet vinp vinn refp refn outp outn sump sumn vcmi
+    p1 p1b p1d p1db p2 p2b dac_hi dac_hi_b dac_lo dac_lo_b int_rst int_rst_b vdd vss
+    int1_net
xota sump sumn outp outn vcmo ib1 vdd vss ota1
.ends integrator1

* ------------------------------------------------------------------------------
* Switched-capacitor network
* ------------------------------------------------------------------------------
* Cs1 carries both the input and the reference, so the DC transfer does not
* depend on a capacitor ratio. Top plates (PLUS) face the summing nodes, bottom
* plates the driven side. Ci1 is four Cs1 units for a ratio that tracks.

.subckt int1_net vinp vinn refp refn outp outn sump sumn vcmi
+ p1 p1b p1d p1db p2 p2b dac_hi dac_hi_b dac_lo dac_lo_b int_rst int_rst_b vdd vss

* sampling, p1
* The input switches see mid-rail, where at slow_cold both devices of a gate
* driven from the rails are near threshold and the settling to the input
* depends on the input. Their gates are driven beyond the rails instead.
xbst p1d   p1db  gn  gp   vdd vss clkboost
xsip vinp  botp  gn  gp   vdd vss tgate wn=8u   wp=16u   l=0.13u
xsin vinn  botn  gn  gp   vdd vss tgate wn=8u   wp=16u   l=0.13u
* top plates to vcmi, NMOS does the work near 0.3 V
xscp topp  vcmi  p1  p1b  vdd vss tgate wn=2u   wp=0.5u  l=0.13u
xscn topn  vcmi  p1  p1b  vdd vss tgate wn=2u   wp=0.5u  l=0.13u

* reference, p2d by the decision
* The switch on refp works through its PMOS and the one on refn through its
* NMOS, each about 1.3 kohm at slow_cold. A 2.5 kohm rppd in series sets the
* time constant with Cs1 to 5 to 10 ns at every corner, which slows the p2d
* kick on y1 and on the summing node.
xdhp refp  dacp  dac_hi dac_hi_b vdd vss tgate wn=0.5u wp=4u   l=0.13u
xdhn refn  dacn  dac_hi dac_hi_b vdd vss tgate wn=2u   wp=0.5u l=0.13u
xdlp refn  dacp  dac_lo dac_lo_b vdd vss tgate wn=2u   wp=0.5u l=0.13u
xdln refp  dacn  dac_lo dac_lo_b vdd vss tgate wn=0.5u wp=4u   l=0.13u
* series resistors, 2.5 kohm
xrdp dacp  botp  vss rppd w=1u l=9.6u
xrdn dacn  botn  vss rppd w=1u l=9.6u

* charge transfer, p2
* vinp side feeds the OTA input whose Ci1 returns from outp
xstp topp  sumn  p2  p2b  vdd vss tgate wn=2u   wp=0.5u  l=0.13u
xstn topn  sump  p2  p2b  vdd vss tgate wn=2u   wp=0.5u  l=0.13u

* capacitors
* Cs1, 2 pF per side (kT/C about a quarter of the noise budget)
xcsp topp botp cap_cmim w=36.5u l=36.5u
xcsn topn botn cap_cmim w=36.5u l=36.5u
* Ci1, 8 pF per side as four Cs1 units (a1 = 0.25)
xcip1 sumn outp cap_cmim w=36.5u l=36.5u
xcip2 sumn outp cap_cmim w=36.5u l=36.5u
xcip3 sumn outp cap_cmim w=36.5u l=36.5u
xcip4 sumn outp cap_cmim w=36.5u l=36.5u
xcin1 sump outn cap_cmim w=36.5u l=36.5u
xcin2 sump outn cap_cmim w=36.5u l=36.5u
xcin3 sump outn cap_cmim w=36.5u l=36.5u
xcin4 sump outn cap_cmim w=36.5u l=36.5u

* reset
* summing nodes to vcmi and outputs shorted, nothing across Ci1
xrsp sump  vcmi  int_rst int_rst_b vdd vss tgate wn=4u wp=0.5u l=0.13u
xrsn sumn  vcmi  int_rst int_rst_b vdd vss tgate wn=4u wp=0.5u l=0.13u
xrss sump  sumn  int_rst int_rst_b vdd vss tgate wn=4u wp=0.5u l=0.13u
xrso outp  outn  int_rst int_rst_b vdd vss tgate wn=16u wp=32u l=0.13u

* wire loads, estimated
* bottom plates to substrate, about 2% of Cs1 and Ci1
xwbp botp vss cparasitic c=40f
xwbn botn vss cparasitic c=40f
xwdp dacp vss cparasitic c=10f
xwdn dacn vss cparasitic c=10f
xwop outp vss cparasitic c=160f
xwon outn vss cparasitic c=160f
* boosted gate runs to both input switches
xwgn gn   vss cparasitic c=20f
xwgp gp   vss cparasitic c=20f
* summing nodes and top-plate runs
xwsp sump vss cparasitic c=15f
xwsn sumn vss cparasitic c=15f
xwtp topp vss cparasitic c=10f
xwtn topn vss cparasitic c=10f
.ends int1_net
