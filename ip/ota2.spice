* ==============================================================================
* ota2.spice          folded-cascode OTA with switched-capacitor CMFB
* ==============================================================================

.subckt ota2 inp inn outp outn vcmo ib2 p1 p1b p2 p2b vdd vss
xcore  inp inn outp outn vcmfb vbnref ib2 vdd vss ota2_core
xcmfb  outp outn vcmfb vcmo vbnref p1 p1b p2 p2b vdd vss ota2_cmfb
.ends ota2

* ------------------------------------------------------------------------------
* Amplifier core
* ------------------------------------------------------------------------------
* vcmfb drives the folding sinks. vbnref is the sinks' gate voltage at their
* nominal current and is the CMFB reference.

.subckt ota2_core inp inn outp outn vcmfb vbnref ib2 vdd vss

* bias from ib2, all pmos sources at 0.25 uA/sq
xmpd   ib2   ib2   vdd   vdd  sg13_lv_pmos w=40u l=1u   ng=8  $ ib2 diode, low Vdsat
xmpt   tail  ib2   vdd   vdd  sg13_lv_pmos w=40u l=1u   ng=8  $ tail 10 uA, 5.1 to 6.5 V/us slew
xmpb1  vbnref ib2  vdd   vdd  sg13_lv_pmos w=20u l=1u   ng=4  $ 5 uA to sink replica
xmpb2  vbnc  ib2   vdd   vdd  sg13_lv_pmos w=20u l=1u   ng=4  $ 5 uA to nmos cascode gate

xmnr   vbnref vbnref vss vss  sg13_lv_nmos w=10u l=2u   ng=2  $ sink replica, half size
xmnb   vbpc  vbnref vss  vss  sg13_lv_nmos w=10u l=2u   ng=2  $ 5 uA to pmos cascode gate

* cascode gates: Vgs of a cascode replica plus I R, so the current sources
* sit at I R (0.25 V nmos, 0.2 V pmos) with body effect tracked
xmncb  vbnc  vbnc  nrn   vss  sg13_lv_nmos w=20u l=2u   ng=4  $ nmos cascode replica
xrn    nrn   vss   vss        rppd w=0.5u l=9u b=9              $ 50 kohm, sinks at 0.25 V
xmpcb  vbpc  vbpc  nrp   vdd  sg13_lv_pmos w=20u l=1u   ng=4  $ pmos cascode replica
xrp    vdd   nrp   vss        rppd w=0.5u l=7u b=9              $ 40 kohm, sources at 0.2 V

* input pair
xmp1   fn    inp   tail  vdd  sg13_lv_pmos w=20u l=0.5u ng=4  $ 0.125 uA/sq, weak inversion, high gm/I
xmp2   fp    inn   tail  vdd  sg13_lv_pmos w=20u l=0.5u ng=4  $ 0.125 uA/sq, weak inversion, high gm/I

* folding sinks, 10 uA each
xmns1  fn    vcmfb vss   vss  sg13_lv_nmos w=20u l=2u   ng=4  $ 1 uA/sq, long for rout
xmns2  fp    vcmfb vss   vss  sg13_lv_nmos w=20u l=2u   ng=4  $ 1 uA/sq, long for rout

* output cascodes, 5 uA each
xmnc1  outn  vbnc  fn    vss  sg13_lv_nmos w=20u l=2u   ng=4  $ nmos cascode, long for gm ro
xmnc2  outp  vbnc  fp    vss  sg13_lv_nmos w=20u l=2u   ng=4  $ nmos cascode, long for gm ro
xmpc1  outn  vbpc  sn    vdd  sg13_lv_pmos w=20u l=1u   ng=4  $ pmos cascode, low Vdsat
xmpc2  outp  vbpc  sp    vdd  sg13_lv_pmos w=20u l=1u   ng=4  $ pmos cascode, low Vdsat
xmps1  sn    ib2   vdd   vdd  sg13_lv_pmos w=20u l=1u   ng=4  $ top source 5 uA
xmps2  sp    ib2   vdd   vdd  sg13_lv_pmos w=20u l=1u   ng=4  $ top source 5 uA

* wire loads
xw1    tail  vss   cparasitic c=3f
xw2    fn    vss   cparasitic c=3f
xw3    fp    vss   cparasitic c=3f
xw4    outp  vss   cparasitic c=10f
xw5    outn  vss   cparasitic c=10f
xw6    ib2   vss   cparasitic c=5f
xw7    vcmfb vss   cparasitic c=5f
.ends ota2_core

* ------------------------------------------------------------------------------
* Switched-capacitor CMFB
* ------------------------------------------------------------------------------
* Two refresh banks alternate, so the loop sees the same capacitance in p1
* and p2. Bank a charges to vcmo - vbnref in p1 and joins Cc in p2, bank b the
* reverse. Switches are minimum tgates, because the CMFB node only sees
* common-mode charge and injection there shifts the output common mode.

.subckt ota2_cmfb outp outn vcmfb vcmo vbnref p1 p1b p2 p2b vdd vss

* sense capacitors
xccp   outp  vcmfb cap_cmim w=8.2u l=8.2u                         $ Cc 100 fF, light output load
xccn   outn  vcmfb cap_cmim w=8.2u l=8.2u                         $ Cc 100 fF, light output load

* bank a
xcap   tap   bap   cap_cmim w=5.8u l=5.8u                         $ C2 50 fF, Cc/2 refresh
xcan   tan   ban   cap_cmim w=5.8u l=5.8u                         $ C2 50 fF, Cc/2 refresh
xsa1   tap   vcmo   p1 p1b vdd vss tgate wn=0.5u wp=1u l=0.13u
xsa2   bap   vbnref p1 p1b vdd vss tgate wn=0.5u wp=1u l=0.13u
xsa3   tan   vcmo   p1 p1b vdd vss tgate wn=0.5u wp=1u l=0.13u
xsa4   ban   vbnref p1 p1b vdd vss tgate wn=0.5u wp=1u l=0.13u
xsa5   tap   outp   p2 p2b vdd vss tgate wn=0.5u wp=1u l=0.13u
xsa6   bap   vcmfb  p2 p2b vdd vss tgate wn=0.5u wp=1u l=0.13u
xsa7   tan   outn   p2 p2b vdd vss tgate wn=0.5u wp=1u l=0.13u
xsa8   ban   vcmfb  p2 p2b vdd vss tgate wn=0.5u wp=1u l=0.13u

* bank b
xcbp   tbp   bbp   cap_cmim w=5.8u l=5.8u                         $ C2 50 fF, Cc/2 refresh
xcbn   tbn   bbn   cap_cmim w=5.8u l=5.8u                         $ C2 50 fF, Cc/2 refresh
xsb1   tbp   vcmo   p2 p2b vdd vss tgate wn=0.5u wp=1u l=0.13u
xsb2   bbp   vbnref p2 p2b vdd vss tgate wn=0.5u wp=1u l=0.13u
xsb3   tbn   vcmo   p2 p2b vdd vss tgate wn=0.5u wp=1u l=0.13u
xsb4   bbn   vbnref p2 p2b vdd vss tgate wn=0.5u wp=1u l=0.13u
xsb5   tbp   outp   p1 p1b vdd vss tgate wn=0.5u wp=1u l=0.13u
xsb6   bbp   vcmfb  p1 p1b vdd vss tgate wn=0.5u wp=1u l=0.13u
xsb7   tbn   outn   p1 p1b vdd vss tgate wn=0.5u wp=1u l=0.13u
xsb8   bbn   vcmfb  p1 p1b vdd vss tgate wn=0.5u wp=1u l=0.13u

* wire loads
xw1    vcmfb vss   cparasitic c=5f
xw2    vbnref vss  cparasitic c=5f
xw3    vcmo  vss   cparasitic c=5f
.ends ota2_cmfb
