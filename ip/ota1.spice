* ==============================================================================
* ota1.spice          first-integrator class-AB Miller OTA
* ==============================================================================

* ------------------------------------------------------------------------------
* First-stage common-mode feedback
* ------------------------------------------------------------------------------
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

* ------------------------------------------------------------------------------
* Amplifier
* ------------------------------------------------------------------------------

.subckt ota1_amp inp inn outp outn vcmo ib1 vc1 x1p x1n vrep vavg vsen vdd vss

* bias
xmb0  ib1   ib1   vdd   vdd   sg13_lv_pmos w=25u  l=0.5u ng=5  ; 10 uA diode, 0.2 uA/sq keeps mirror vdsat low
xmbr  vrep  ib1   vdd   vdd   sg13_lv_pmos w=12.5u l=0.5u ng=2 ; 5 uA into the replica
xmrep vrep  vrep  vss   vss   sg13_lv_nmos w=1.5u l=1.5u ng=1  ; replica of xmnop at 5 uA/sq, Iq = 6 x its 5 uA
xmbn0 vbn   ib1   vdd   vdd   sg13_lv_pmos w=12.5u l=0.5u ng=2 ; 5 uA into the CMFB2 bias diode
xmbn  vbn   vbn   vss   vss   sg13_lv_nmos w=2.5u l=0.5u ng=1  ; 1 uA/sq, keeps its vgs above vdsat when fast and hot

* input pair and tail
xmt   tail  ib1   vdd   vdd   sg13_lv_pmos w=260u l=0.5u ng=52 ; 104 uA, sets slew with Cc and gm1 for noise
xm1   x1p   inp   tail  vdd   sg13_lv_pmos w=208u l=1.45u ng=26 ; 300 um2 for flicker, 0.36 uA/sq for slew
xm2   x1n   inn   tail  vdd   sg13_lv_pmos w=208u l=1.45u ng=26 ; matches xm1

* first-stage loads
xm3   x1p   vc1   vss   vss   sg13_lv_nmos w=69u  l=6u   ng=6  ; 52 uA at 4.5 uA/sq, low gm/Id for noise, 414 um2 for flicker
xm4   x1n   vc1   vss   vss   sg13_lv_nmos w=69u  l=6u   ng=6  ; matches xm3

* class-AB output, outp side
xmnop outp  x1p   vss   vss   sg13_lv_nmos w=9u   l=1.5u ng=3  ; 30 uA quiescent, 5 uA/sq sets the x1 level, L trades x1 load for CM gain
xmnmp gpp   x1n   vss   vss   sg13_lv_nmos w=2.625u l=1.5u ng=1 ; 10 uA, cross-driven mirror input, sets CMFB2 balance
xmpdp gpp   gpp   vdd   vdd   sg13_lv_pmos w=8u   l=0.5u ng=2  ; 15 uA diode, 1 uA/sq leaves room for the CMFB2 pair
xmpop outp  gpp   vdd   vdd   sg13_lv_pmos w=16u  l=0.5u ng=4  ; 2x diode, 30 uA pull-up

* class-AB output, outn side
xmnon outn  x1n   vss   vss   sg13_lv_nmos w=9u   l=1.5u ng=3  ; matches xmnop
xmnmn gpn   x1p   vss   vss   sg13_lv_nmos w=2.625u l=1.5u ng=1 ; matches xmnmp
xmpdn gpn   gpn   vdd   vdd   sg13_lv_pmos w=8u   l=0.5u ng=2  ; matches xmpdp
xmpon outn  gpn   vdd   vdd   sg13_lv_pmos w=16u  l=0.5u ng=4  ; matches xmpop

* Miller compensation
xrzp  x1p   czp   vss   rppd w=0.5u l=5.6u                   ; 3.0 kohm, above 1/gm2 when hot, zero near the output pole
xccp  czp   outp        cap_cmim w=68u l=68u                 ; 6.9 pF, sets GBW with gm1
xrzn  x1n   czn   vss   rppd w=0.5u l=5.6u                   ; matches xrzp
xccn  czn   outn        cap_cmim w=68u l=68u                 ; matches xccp

* output common-mode sense
xrap  outp  vavg  vss   rppd w=0.5u l=76u  b=19               ; 800 kohm, linear average at full swing
xran  outn  vavg  vss   rppd w=0.5u l=76u  b=19               ; matches xrap
xcap  outp  vavg        cap_cmim w=10u l=10u                 ; 150 fF, lead across the averager
xcan  outn  vavg        cap_cmim w=10u l=10u                 ; matches xcap

* output CMFB pairs, one into each mirror diode
xmt2p t2p   vbn   vss   vss   sg13_lv_nmos w=5u   l=0.5u ng=1  ; 10 uA, 2x xmbn
xmcap gdum  vsen  t2p   vss   sg13_lv_nmos w=50u  l=1u   ng=5  ; 0.1 uA/sq, weak inversion for gm, long against DIBL
xmcbp gpp   vcmo  t2p   vss   sg13_lv_nmos w=50u  l=1u   ng=5  ; 5 uA into the diode at balance
xmt2n t2n   vbn   vss   vss   sg13_lv_nmos w=5u   l=0.5u ng=1  ; matches xmt2p
xmcan gdum  vsen  t2n   vss   sg13_lv_nmos w=50u  l=1u   ng=5  ; matches xmcap
xmcbn gpn   vcmo  t2n   vss   sg13_lv_nmos w=50u  l=1u   ng=5  ; matches xmcbp

* dummy diode for the sense halves, so both drains of a pair sit at one voltage
xmpdd gdum  gdum  vdd   vdd   sg13_lv_pmos w=8u   l=0.5u ng=2  ; 10 uA, below the diode density for headroom

* estimated wire loads, Cc bottom plates on the outputs
xwip  inp   vss   cparasitic c=20f
xwin  inn   vss   cparasitic c=20f
xwtl  tail  vss   cparasitic c=15f
xwxp  x1p   vss   cparasitic c=20f
xwxn  x1n   vss   cparasitic c=20f
xwzp  czp   vss   cparasitic c=5f
xwzn  czn   vss   cparasitic c=5f
xwop  outp  vss   cparasitic c=120f
xwon  outn  vss   cparasitic c=120f
xwgp  gpp   vss   cparasitic c=10f
xwgn  gpn   vss   cparasitic c=10f
xwav  vavg  vss   cparasitic c=10f
xwrp  vrep  vss   cparasitic c=5f
.ends ota1_amp

* ------------------------------------------------------------------------------
* OTA
* ------------------------------------------------------------------------------
* The two common-mode loops close here, at vc1 and vavg, so that a testbench
* can break each of them with a probe between the sub-blocks.

.subckt ota1 inp inn outp outn vcmo ib1 vdd vss
xamp  inp inn outp outn vcmo ib1 vc1 x1p x1n vrep vavg vavg vdd vss ota1_amp
xcmfb x1p x1n vrep vc1 ib1 vdd vss ota1_cmfb1
xwvc  vc1 vss cparasitic c=10f
.ends ota1
