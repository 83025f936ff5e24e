* ==============================================================================
* ota1_amp.spice      OTA1 two-stage class-AB amplifier with output CMFB
* ==============================================================================

.subckt ota1_amp inp inn outp outn vcmo ib1 vc1 x1p x1n vrep vavg vsen vdd vss

* bias
xmb0  ib1   ib1   vdd   vdd   sg13_lv_pmos w=25u  l=0.5u ng=5  ; 10 uA diode, 0.2 uA/sq keeps mirror vdsat low
xmbr  vrep  ib1   vdd   vdd   sg13_lv_pmos w=12.5u l=0.5u ng=2 ; 5 uA into the replica
xmrep vrep  vrep  vss   vss   sg13_lv_nmos w=1.5u l=1.5u ng=1  ; replica of xmnop at 5 uA/sq, Iq = 6 x its 5 uA
xmbn0 vbn   ib1   vdd   vdd   sg13_lv_pmos w=12.5u l=0.5u ng=2 ; 5 uA into the CMFB2 bias diode
xmbn  vbn   vbn   vss   vss   sg13_lv_nmos w=2.5u l=0.5u ng=1  ; 1 uA/sq, keeps its vgs above vdsat when fast and hot

* input pair and tail
xmt   tail  ib1   vdd   vdd   sg13_lv_pmos w=260u l=0.5u ng=52 ; 104 uA, sets slew with Cc and gm1 for noise
xm1   x1p   inp   tail  vdd   sg13_lv_pmos w=208u l=1.45u ng=16 ; 300 um2 for flicker, 0.36 uA/sq for slew, four 4-finger units
xm2   x1n   inn   tail  vdd   sg13_lv_pmos w=208u l=1.45u ng=16 ; matches xm1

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
xccp  czp   outp        cap_cmim w=70u l=70u                 ; 7.35 pF, sets GBW with gm1
xrzn  x1n   czn   vss   rppd w=0.5u l=5.6u                   ; matches xrzp
xccn  czn   outn        cap_cmim w=70u l=70u                 ; matches xccp

* output common-mode sense
xrap  outp  vavg  vss   rppd w=0.5u l=76u  b=19               ; 800 kohm, linear average at full swing
xran  outn  vavg  vss   rppd w=0.5u l=76u  b=19               ; matches xrap
xcap  outp  vavg        cap_cmim w=10u l=10u                 ; 150 fF, lead across the averager
xcan  outn  vavg        cap_cmim w=10u l=10u                 ; matches xcap

* output CMFB pairs, one into each mirror diode
xmt2p t2p   vbn   vss   vss   sg13_lv_nmos w=5u   l=0.5u ng=1  ; 10 uA, 2x xmbn
xmcap gdum  vsen  t2p   vss   sg13_lv_nmos w=50u  l=1u   ng=4  ; 0.1 uA/sq, weak inversion for gm, long against DIBL, four fingers for the common centroid
xmcbp gpp   vcmo  t2p   vss   sg13_lv_nmos w=50u  l=1u   ng=4  ; 5 uA into the diode at balance
xmt2n t2n   vbn   vss   vss   sg13_lv_nmos w=5u   l=0.5u ng=1  ; matches xmt2p
xmcan gdum  vsen  t2n   vss   sg13_lv_nmos w=50u  l=1u   ng=4  ; matches xmcap
xmcbn gpn   vcmo  t2n   vss   sg13_lv_nmos w=50u  l=1u   ng=4  ; matches xmcbp

* dummy diode for the sense halves, so both drains of a pair sit at one voltage
xmpdd gdum  gdum  vdd   vdd   sg13_lv_pmos w=8u   l=0.5u ng=2  ; 10 uA, below the diode density for headroom
.ends ota1_amp
