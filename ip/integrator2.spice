* ==============================================================================
* integrator2.spice   second switched-capacitor integrator
* ==============================================================================

.subckt integrator2 inp inn refp refn outp outn vcmi vcmo ib2 p1 p1b p1d p1db
+ p2 p2b p2d p2db dac_hi dac_hi_b dac_lo dac_lo_b int_rst int_rst_b vdd vss
xnet   inp inn refp refn outp outn sump sumn vcmi vcmo p1 p1b p1d p1db p2 p2b
+      p2d p2db dac_hi dac_hi_b dac_lo dac_lo_b int_rst int_rst_b vdd vss
+      int2_net
xota   sump sumn outp outn vcmo ib2 p1 p1b p2 p2b vdd vss ota2
.ends integrator2

* ------------------------------------------------------------------------------
* Switched-capacitor network
* ------------------------------------------------------------------------------
* The OTA drives outp from sumn, so Cs2 and Cd2 of the p side land on sumn.
* Top plates (PLUS) face the summing nodes, bottom plates the driven side.
* Switches are 1u/2u tgates, about 14 kohm at mid-rail at slow_cold. The Cs2
* bottom-plate switches work at mid-rail, where a tgate is weakest at
* slow_cold, and are doubled so that Cs2 settles well inside the 180 ns of p2.

.subckt int2_net inp inn refp refn outp outn sump sumn vcmi vcmo
+ p1 p1b p1d p1db p2 p2b p2d p2db dac_hi dac_hi_b dac_lo dac_lo_b
+ int_rst int_rst_b vdd vss

* integrating capacitors, 1 pF
xcip   sumn  outp  cap_cmim w=25.8u l=25.8u                       $ a2 = Cs2/Ci2 = 0.5
xcin   sump  outn  cap_cmim w=25.8u l=25.8u                       $ a2 = Cs2/Ci2 = 0.5

* input sampling, 0.5 pF
xcsp   srp   slp   cap_cmim w=18.26u l=18.26u                     $ 0.5 pF
xcsn   srn   sln   cap_cmim w=18.26u l=18.26u                     $ 0.5 pF
xs1p   slp   inp   p1d p1db vdd vss tgate wn=2u wp=4u l=0.13u
xs1n   sln   inn   p1d p1db vdd vss tgate wn=2u wp=4u l=0.13u
xs2p   srp   vcmi  p1  p1b  vdd vss tgate wn=1u wp=2u l=0.13u
xs2n   srn   vcmi  p1  p1b  vdd vss tgate wn=1u wp=2u l=0.13u
xs3    slp   sln   p2d p2db vdd vss tgate wn=2u wp=4u l=0.13u
xs4p   slp   vcmo  p2d p2db vdd vss tgate wn=2u wp=4u l=0.13u
xs4n   sln   vcmo  p2d p2db vdd vss tgate wn=2u wp=4u l=0.13u
xs5p   srp   sumn  p2  p2b  vdd vss tgate wn=1u wp=2u l=0.13u
xs5n   srn   sump  p2  p2b  vdd vss tgate wn=1u wp=2u l=0.13u

* feedback DAC, 0.25 pF
xcdp   drp   dlp   cap_cmim w=12.91u l=12.91u                     $ b2 = Cd2/Ci2 = 0.25
xcdn   drn   dln   cap_cmim w=12.91u l=12.91u                     $ b2 = Cd2/Ci2 = 0.25
xd1    dlp   dln   p1d p1db vdd vss tgate wn=1u wp=2u l=0.13u
xd2p   drp   vcmi  p1  p1b  vdd vss tgate wn=1u wp=2u l=0.13u
xd2n   drn   vcmi  p1  p1b  vdd vss tgate wn=1u wp=2u l=0.13u
xd3p   dlp   refp  dac_hi dac_hi_b vdd vss tgate wn=1u wp=2u l=0.13u
xd3n   dln   refn  dac_hi dac_hi_b vdd vss tgate wn=1u wp=2u l=0.13u
xd4p   dlp   refn  dac_lo dac_lo_b vdd vss tgate wn=1u wp=2u l=0.13u
xd4n   dln   refp  dac_lo dac_lo_b vdd vss tgate wn=1u wp=2u l=0.13u
xd5p   drp   sumn  p2  p2b  vdd vss tgate wn=1u wp=2u l=0.13u
xd5n   drn   sump  p2  p2b  vdd vss tgate wn=1u wp=2u l=0.13u

* reset, nothing across Ci2; the output short is wide so that the reset
* leaves no residue at slow_cold, where both devices see 0.54 V of drive
xr1p   sump  vcmi  int_rst int_rst_b vdd vss tgate wn=1u wp=2u l=0.13u
xr1n   sumn  vcmi  int_rst int_rst_b vdd vss tgate wn=1u wp=2u l=0.13u
xr2    outp  outn  int_rst int_rst_b vdd vss tgate wn=4u wp=8u l=0.13u $ output short

* wire loads
xw1    sump  vss   cparasitic c=10f
xw2    sumn  vss   cparasitic c=10f
xw3    slp   vss   cparasitic c=8f
xw4    sln   vss   cparasitic c=8f
xw5    srp   vss   cparasitic c=5f
xw6    srn   vss   cparasitic c=5f
xw7    dlp   vss   cparasitic c=8f
xw8    dln   vss   cparasitic c=8f
xw9    drp   vss   cparasitic c=5f
xw10   drn   vss   cparasitic c=5f
xw11   outp  vss   cparasitic c=15f
xw12   outn  vss   cparasitic c=15f
.ends int2_net
