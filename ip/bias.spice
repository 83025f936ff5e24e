* ==============================================================================
* bias.spice          cascode-mirror bias and common-mode references
* ==============================================================================

.subckt bias ibias vcmo vcmi ib1 ib2 vdd vss

* ------------------------------------------------------------------------------
* Input diode
* ------------------------------------------------------------------------------
* The bench current enters a plain diode. A cascoded input would need its
* Vgs above the Vdsat of two stacked devices plus margin, which weak
* inversion at slow_hot cannot give. The outputs alone are cascoded, and their
* sink Vds is set close to this diode's Vgs by the cascode gate branch.
xmin   ibias ibias vss   vss  sg13_lv_nmos w=20u l=4u   ng=4  $ 2 uA/sq, long for Vds match
xmnp   vbp   ibias vss   vss  sg13_lv_nmos w=20u l=4u   ng=4  $ unit copy, feeds pmos diode

* ------------------------------------------------------------------------------
* Sink outputs
* ------------------------------------------------------------------------------
xmo1   n1    ibias vss   vss  sg13_lv_nmos w=20u l=4u   ng=4  $ unit mirror
xmc1   ib1   vbnc  n1    vss  sg13_lv_nmos w=10u l=0.5u ng=2  $ cascode, low Vdsat
xmo2   n2    ibias vss   vss  sg13_lv_nmos w=20u l=4u   ng=4  $ unit mirror
xmc2   ib2   vbnc  n2    vss  sg13_lv_nmos w=10u l=0.5u ng=2  $ cascode, low Vdsat

* ------------------------------------------------------------------------------
* PMOS reference mirror
* ------------------------------------------------------------------------------
* One source-gate drop per branch and no pmos cascode anywhere.
xmpd   vbp   vbp   vdd   vdd  sg13_lv_pmos w=20u l=2u   ng=4  $ 1 uA/sq, low Vsg
xmpc   vbnc  vbp   vdd   vdd  sg13_lv_pmos w=10u l=2u   ng=2  $ half unit, cascode gate
xmpv   vcmi  vbp   vdd   vdd  sg13_lv_pmos w=20u l=2u   ng=4  $ unit, vcmi replica

* ------------------------------------------------------------------------------
* Cascode gate branch
* ------------------------------------------------------------------------------
* vbnc is Vgs(cascode) + I R. The diode runs at the cascodes' density with its
* source as high as theirs, so body effect tracks and the sinks get Vds = I R
* (5 uA in 58 kohm, 0.29 V), close to the input diode's Vgs.
xmcb   vbnc  vbnc  nrs   vss  sg13_lv_nmos w=5u  l=0.5u ng=1  $ half cascode, half current
xrcb   nrs   vss   vss        rppd w=0.5u l=9u b=9              $ 58 kohm, sink Vds
xccb   vbnc  vss   cap_cmim w=10u l=10u                          $ 150 fF gate filter

* ------------------------------------------------------------------------------
* Input common mode
* ------------------------------------------------------------------------------
* vcmi is the mirrored bench current (about 11.5 uA) in 25 kohm of rppd,
* 0.28 to 0.31 V over corners, low enough for the OTA1 pmos pair and its tail
* at slow_cold. The sampling capacitors take only common-mode charge from it
* (a few mV of summing-node error on 4 pF), so a 10 pF reservoir, 0.25 us with
* the 25 kohm, stands in for a buffer.
xrv    vcmi  vss   vss        rppd w=0.5u l=4.3u b=9            $ 25 kohm, sets vcmi
xcv    vcmi  vss   cap_cmim w=82u l=82u                          $ 10 pF reservoir

* ------------------------------------------------------------------------------
* Output common mode
* ------------------------------------------------------------------------------
xro1   vdd   vcmo  vss        rppd w=0.5u l=23u b=9             $ 120 kohm, 5 uA at 1.2 V
xro2   vcmo  vss   vss        rppd w=0.5u l=23u b=9             $ 120 kohm, matches xro1
xco    vcmo  vss   cap_cmim w=58u l=58u                          $ 5 pF, 0.3 us with 60 kohm

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
xw1    ibias vss   cparasitic c=20f
xw2    vbnc  vss   cparasitic c=15f
xw3    ib1   vss   cparasitic c=40f
xw4    ib2   vss   cparasitic c=40f
xw5    vcmi  vss   cparasitic c=60f
xw6    vcmo  vss   cparasitic c=60f

.ends bias
