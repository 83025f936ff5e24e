* ==============================================================================
* bias.spice          cascode-mirror bias and common-mode references
* ==============================================================================

.subckt bias iin vcmo vcmi ib1 ib2 vdd vss

* ------------------------------------------------------------------------------
* Input branch
* ------------------------------------------------------------------------------
* The bench current enters through a cascode like those of the outputs, so
* the input device works at the sinks' Vds (I R of the cascode gate branch).
* A plain diode would sit at its own Vgs, which at ff, 105 C, 1.08 V leaves
* only 42 mV above Vdsat and mirrors 2% high. The follower closes the loop
* from the input node to the mirror gates, and xcc is its dominant pole.
xmcin  iin   vbnc  nin   vss  sg13_lv_nmos w=10u l=0.5u ng=2  $ as xmc1, sets the input Vds
xmin   nin   ibias vss   vss  sg13_lv_nmos w=20u l=4u   ng=4  $ 2 uA/sq, long for Vds match
xmf    vdd   iin   ibias vss  sg13_lv_nmos w=2u  l=1u         $ gate follower, shift above 0.26 V
xrf    ibias vss   vss        rppd w=0.5u l=8u b=9              $ 44 kohm, follower load
xcc    iin   vss   cap_cmim w=55u l=55u                          $ 4.5 pF, loop pole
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

* ------------------------------------------------------------------------------
* Cascode gate branch
* ------------------------------------------------------------------------------
* vbnc is Vgs(cascode) + I R. The diode runs at the cascodes' density with its
* source as high as theirs, so body effect tracks and the sinks and the input
* device get Vds = I R (5 uA in 58 kohm, 0.29 V).
xmcb   vbnc  vbnc  nrs   vss  sg13_lv_nmos w=5u  l=0.5u ng=1  $ half cascode, half current
xrcb   nrs   vss   vss        rppd w=0.5u l=9u b=9              $ 58 kohm, sink Vds
xccb   vbnc  vss   cap_cmim w=10u l=10u                          $ 150 fF gate filter

* ------------------------------------------------------------------------------
* Input common mode
* ------------------------------------------------------------------------------
* vcmi is a quarter of the supply from four equal rppd units, 0.27 to 0.33 V.
* The bench current in one resistor would move with the sheet resistance
* (0.244 V with best-case passives), while the divider ratio holds at every
* corner and the level follows the supply, as the OTA1 pair headroom does. The
* sampling capacitors take only common-mode charge from it, so a 10 pF
* reservoir, 0.25 us with the 25 kohm source, stands in for a buffer.
xrv1   vdd   nv1   vss        rppd w=0.5u l=5.7u b=9            $ 33 kohm unit
xrv2   nv1   nv2   vss        rppd w=0.5u l=5.7u b=9            $ 33 kohm unit
xrv3   nv2   vcmi  vss        rppd w=0.5u l=5.7u b=9            $ 33 kohm unit
xrv4   vcmi  vss   vss        rppd w=0.5u l=5.7u b=9            $ 33 kohm unit, sets vcmi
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
xw1    iin   vss   cparasitic c=20f
xw2    vbnc  vss   cparasitic c=15f
xw3    ib1   vss   cparasitic c=40f
xw4    ib2   vss   cparasitic c=40f
xw5    vcmi  vss   cparasitic c=60f
xw6    vcmo  vss   cparasitic c=60f

.ends bias
