* ==============================================================================
* ota1_cmfb1.spice    OTA1 first-stage common-mode feedback
* ==============================================================================

* Holds the common mode of x1p and x1n at vrep, the gate voltage of an output
* NMOS replica, and drives the first-stage load gates through vc1.

.subckt ota1_cmfb1 x1p x1n vrep vc1 ib1 vdd vss
* tail
xmt   tail  ib1   vdd   vdd   sg13_lv_pmos w=10u  l=0.5u ng=2  ; 4 uA, 0.4x ib1
* sense pair, bulk on tail for headroom at slow_cold
xma   dum   x1p   tail  tail  sg13_lv_pmos w=10u  l=0.5u ng=2  ; 0.05 uA/sq, low source-gate drop
xmb   dum   x1n   tail  tail  sg13_lv_pmos w=10u  l=0.5u ng=2  ; matches xma
xmc   vc1   vrep  tail  tail  sg13_lv_pmos w=20u  l=0.5u ng=4  ; twice xma, takes half the tail
* load mirror diode
xmd   vc1   vc1   vss   vss   sg13_lv_nmos w=2.65u l=6u  ng=1  ; 2 uA, 1/26 of a first-stage load
* dummy diode, so both halves of the pair see one drain voltage
xmdd  dum   dum   vss   vss   sg13_lv_nmos w=2.65u l=6u  ng=1  ; matches xmd
.ends ota1_cmfb1
