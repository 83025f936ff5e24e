change_comp: OTA1 with the reference design's 20 pF and 1 kohm compensation in the first integrator
* ==============================================================================
* compensation.sp     OTA1 compensation, loop gain in the first integrator
* ==============================================================================

.include ../../ip/integrator1.spice

* ------------------------------------------------------------------------------
* OTA1 amplifier with a chosen Miller network
* ------------------------------------------------------------------------------
* ota1_amp with the side of Cc and the length of Rz as parameters. The
* reference copy takes Cc = 20 pF (115.5 um square) and Rz = 1 kohm (1.7 um
* of 0.5 um rppd). OTA1 has 7.35 pF and 3.0 kohm.

.subckt ota1_amp_comp inp inn outp outn vcmo ib1 vc1 x1p x1n vrep vavg vsen vdd vss
+ params: cc=70u rzl=5.6u

* bias
xmb0  ib1   ib1   vdd   vdd   sg13_lv_pmos w=25u  l=0.5u ng=5
xmbr  vrep  ib1   vdd   vdd   sg13_lv_pmos w=12.5u l=0.5u ng=2
xmrep vrep  vrep  vss   vss   sg13_lv_nmos w=1.5u l=1.5u ng=1
xmbn0 vbn   ib1   vdd   vdd   sg13_lv_pmos w=12.5u l=0.5u ng=2
xmbn  vbn   vbn   vss   vss   sg13_lv_nmos w=2.5u l=0.5u ng=1

* input pair and tail
xmt   tail  ib1   vdd   vdd   sg13_lv_pmos w=260u l=0.5u ng=52
xm1   x1p   inp   tail  vdd   sg13_lv_pmos w=208u l=1.45u ng=16
xm2   x1n   inn   tail  vdd   sg13_lv_pmos w=208u l=1.45u ng=16

* first-stage loads
xm3   x1p   vc1   vss   vss   sg13_lv_nmos w=69u  l=6u   ng=6
xm4   x1n   vc1   vss   vss   sg13_lv_nmos w=69u  l=6u   ng=6

* class-AB output, outp side
xmnop outp  x1p   vss   vss   sg13_lv_nmos w=9u   l=1.5u ng=3
xmnmp gpp   x1n   vss   vss   sg13_lv_nmos w=2.625u l=1.5u ng=1
xmpdp gpp   gpp   vdd   vdd   sg13_lv_pmos w=8u   l=0.5u ng=2
xmpop outp  gpp   vdd   vdd   sg13_lv_pmos w=16u  l=0.5u ng=4

* class-AB output, outn side
xmnon outn  x1n   vss   vss   sg13_lv_nmos w=9u   l=1.5u ng=3
xmnmn gpn   x1p   vss   vss   sg13_lv_nmos w=2.625u l=1.5u ng=1
xmpdn gpn   gpn   vdd   vdd   sg13_lv_pmos w=8u   l=0.5u ng=2
xmpon outn  gpn   vdd   vdd   sg13_lv_pmos w=16u  l=0.5u ng=4

* Miller compensation
xrzp  x1p   czp   vss   rppd w=0.5u l={rzl}
xccp  czp   outp        cap_cmim w={cc} l={cc}
xrzn  x1n   czn   vss   rppd w=0.5u l={rzl}
xccn  czn   outn        cap_cmim w={cc} l={cc}

* output common-mode sense
xrap  outp  vavg  vss   rppd w=0.5u l=76u  b=19
xran  outn  vavg  vss   rppd w=0.5u l=76u  b=19
xcap  outp  vavg        cap_cmim w=10u l=10u
xcan  outn  vavg        cap_cmim w=10u l=10u

* output CMFB pairs, one into each mirror diode
xmt2p t2p   vbn   vss   vss   sg13_lv_nmos w=5u   l=0.5u ng=1
xmcap gdum  vsen  t2p   vss   sg13_lv_nmos w=50u  l=1u   ng=4
xmcbp gpp   vcmo  t2p   vss   sg13_lv_nmos w=50u  l=1u   ng=4
xmt2n t2n   vbn   vss   vss   sg13_lv_nmos w=5u   l=0.5u ng=1
xmcan gdum  vsen  t2n   vss   sg13_lv_nmos w=50u  l=1u   ng=4
xmcbn gpn   vcmo  t2n   vss   sg13_lv_nmos w=50u  l=1u   ng=4

* dummy diode for the sense halves, so both drains of a pair sit at one voltage
xmpdd gdum  gdum  vdd   vdd   sg13_lv_pmos w=8u   l=0.5u ng=2
.ends ota1_amp_comp

* ------------------------------------------------------------------------------
* Supplies, references and bias
* ------------------------------------------------------------------------------

vdd   vdd   0     {vdd}
vcmi0 vcmi0 0     0.30
rcmi  vcmi0 vcmi  2k
xccmi vcmi  0     cap_cmim w=60u l=60u
vcmo0 vcmo0 0     {vdd/2}
rcmo  vcmo0 vcmo  2k
xccmo vcmo  0     cap_cmim w=60u l=60u

* bias pin sinks, cascode mirror output impedance
ib1   ib1   0     10u
rib1  ib1   0     20meg
cib1  ib1   0     50f
ib1r  ib1r  0     10u
rib1r ib1r  0     20meg
cib1r ib1r  0     50f

* references and input, one set per copy
vref  refp0 0     0.85
vrefn refn0 0     0.35
vin0  vin0  0     0.6
rrefp refp0 refp  50
rrefn refn0 refn  50
rinp  vin0  vinp  10k
rinn  vin0  vinn  10k
rrefpr refp0 refpr 50
rrefnr refn0 refnr 50
rinpr vin0  vinpr 10k
rinnr vin0  vinnr 10k

* ------------------------------------------------------------------------------
* Static phases, set per state in the control section
* ------------------------------------------------------------------------------

vp1   p1        0 0
vp1b  p1b       0 0
vp1d  p1d       0 0
vp1db p1db      0 0
vp2   p2        0 0
vp2b  p2b       0 0
vdh   dac_hi    0 0
vdhb  dac_hi_b  0 0
vdl   dac_lo    0 0
vdlb  dac_lo_b  0 0
vrst  int_rst   0 0
vrstb int_rst_b 0 0

* ------------------------------------------------------------------------------
* First integrators, broken between OTA1 and its network
* ------------------------------------------------------------------------------
* Each OTA drives op/on, and the network with its loads hangs on y1p/y1n.
* Antiphase injection keeps the probe in differential mode, so the output
* common-mode loop inside the OTA stays closed.

* OTA1 compensation, the sub-blocks
xnet vinp vinn refp refn y1p y1n s1p s1n vcmi
+     p1 p1b p1d p1db p2 p2b dac_hi dac_hi_b dac_lo dac_lo_b int_rst int_rst_b vdd 0
+     int1_net
xamp  s1p s1n op on vcmo ib1 vc1 x1p x1n vrep vavg vavg vdd 0 ota1_amp
xcmfa x1p x1n vrep vc1 ib1 vdd 0 ota1_cmfb1
vtp  y1p op dc 0 ac 1
vtn  y1n on dc 0 ac 1 180
itp  0 op dc 0 ac 0
itn  0 on dc 0 ac 0

* reference compensation
xnetr vinpr vinnr refpr refnr y1pr y1nr s1pr s1nr vcmi
+     p1 p1b p1d p1db p2 p2b dac_hi dac_hi_b dac_lo dac_lo_b int_rst int_rst_b vdd 0
+     int1_net
xampr s1pr s1nr opr onr vcmo ib1r vc1r x1pr x1nr vrepr vavgr vavgr vdd 0 ota1_amp_comp
+     cc=115.5u rzl=1.7u
xcmfr x1pr x1nr vrepr vc1r ib1r vdd 0 ota1_cmfb1
vtpr  y1pr opr dc 0 ac 1
vtnr  y1nr onr dc 0 ac 1 180
itpr  0 opr dc 0 ac 0
itnr  0 onr dc 0 ac 0

* ------------------------------------------------------------------------------
* Next stage's sampling network and wire loads
* ------------------------------------------------------------------------------

xwy1p y1p   0     cparasitic c=30f
xwy1n y1n   0     cparasitic c=30f
xs2p  y1p   b2p   p1d p1db vdd 0 tgate wn=1u wp=2u l=0.13u
xs2n  y1n   b2n   p1d p1db vdd 0 tgate wn=1u wp=2u l=0.13u
xc2p  t2p   b2p   cap_cmim w=18.25u l=18.25u
xc2n  t2n   b2n   cap_cmim w=18.25u l=18.25u
xr2p  t2p   vcmi  p1 p1b vdd 0 tgate wn=1u wp=0.5u l=0.13u
xr2n  t2n   vcmi  p1 p1b vdd 0 tgate wn=1u wp=0.5u l=0.13u
xst2p t2p   vcmi  p2 p2b vdd 0 tgate wn=1u wp=0.5u l=0.13u
xst2n t2n   vcmi  p2 p2b vdd 0 tgate wn=1u wp=0.5u l=0.13u

xwy1pr y1pr 0     cparasitic c=30f
xwy1nr y1nr 0     cparasitic c=30f
xs2pr y1pr  b2pr  p1d p1db vdd 0 tgate wn=1u wp=2u l=0.13u
xs2nr y1nr  b2nr  p1d p1db vdd 0 tgate wn=1u wp=2u l=0.13u
xc2pr t2pr  b2pr  cap_cmim w=18.25u l=18.25u
xc2nr t2nr  b2nr  cap_cmim w=18.25u l=18.25u
xr2pr t2pr  vcmi  p1 p1b vdd 0 tgate wn=1u wp=0.5u l=0.13u
xr2nr t2nr  vcmi  p1 p1b vdd 0 tgate wn=1u wp=0.5u l=0.13u
xst2pr t2pr vcmi  p2 p2b vdd 0 tgate wn=1u wp=0.5u l=0.13u
xst2nr t2nr vcmi  p2 p2b vdd 0 tgate wn=1u wp=0.5u l=0.13u

* ------------------------------------------------------------------------------
* Bench-only DC paths
* ------------------------------------------------------------------------------
* Summing nodes to vcmi through 1 TH, a corner near 0.05 Hz on Ci1 and Cs1.
* The next stage's bottom plates float in p2 and go to vcmo through 1 Gohm.

lsump s1p   vcmi  1T
lsumn s1n   vcmi  1T
lsumpr s1pr vcmi  1T
lsumnr s1nr vcmi  1T
rb2p  b2p   vcmo  1G
rb2n  b2n   vcmo  1G
rb2pr b2pr  vcmo  1G
rb2nr b2nr  vcmo  1G

.control
set noaskquit

* The supply is read from the first operating point.
op
let vh = v(vdd)
set vh = "$&vh"

set pm_ota1 = 180
set pm_ref = 180

* states: 2 is p2 with dac_hi, 1 is p1
foreach state 2 1
  if $state = 2
    set name = p2
    alter vp1   dc = 0
    alter vp1b  dc = $vh
    alter vp1d  dc = 0
    alter vp1db dc = $vh
    alter vp2   dc = $vh
    alter vp2b  dc = 0
    alter vdh   dc = $vh
    alter vdhb  dc = 0
  else
    set name = p1
    alter vp1   dc = $vh
    alter vp1b  dc = 0
    alter vp1d  dc = $vh
    alter vp1db dc = 0
    alter vp2   dc = 0
    alter vp2b  dc = $vh
    alter vdh   dc = 0
    alter vdhb  dc = $vh
  end
  alter vdl   dc = 0
  alter vdlb  dc = $vh
  alter vrst  dc = 0
  alter vrstb dc = $vh
  op

  * Tian double injection, voltage then current. With V on the loop side and
  * I flowing into it, Q = 2 (I1 V2 - V1 I2) + V1 + I2 and T = (1 - Q) / Q.
  alter itp acmag = 0
  alter itn acmag = 0
  alter itpr acmag = 0
  alter itnr acmag = 0
  alter vtp acmag = 1
  alter vtn acmag = 1
  alter vtpr acmag = 1
  alter vtnr acmag = 1
  ac dec 40 1k 2g
  set injv = $curplot
  alter vtp acmag = 0
  alter vtn acmag = 0
  alter vtpr acmag = 0
  alter vtnr acmag = 0
  alter itp acmag = 1
  alter itn acmag = 1
  alter itn acphase = 180
  alter itpr acmag = 1
  alter itnr acmag = 1
  alter itnr acphase = 180
  ac dec 40 1k 2g
  foreach copy 1 2
    if $copy = 1
      set s = ""
      set tag = ""
    else
      set s = r
      set tag = _ref
    end
    let v1 = ({$injv}.y1p{$s}-{$injv}.y1n{$s})/2
    let i1 = ({$injv}.vtn{$s}#branch-{$injv}.vtp{$s}#branch)/2
    let v2 = (y1p{$s}-y1n{$s})/2
    let i2 = (vtn{$s}#branch-vtp{$s}#branch)/2
    let q = 2*(i1*v2-v1*i2)+v1+i2
    let tdb = db((1-q)/q)
    let tph = 180/pi*cph((1-q)/q)
    meas ac ugf when tdb=0 fall=1
    meas ac phase find tph when tdb=0 fall=1
    meas ac ugfl when tdb=0 fall=last
    meas ac phasel find tph when tdb=0 fall=last
    let pm = min(180+phase, 180+phasel)
    let ugfm = ugf/1e6
    echo "ugf_{$name}{$tag}_mhz = $&ugfm"
    echo "pm_{$name}{$tag}_deg = $&pm"
    if $copy = 1
      let low = min($pm_ota1, pm)
      set pm_ota1 = "$&low"
    else
      let low = min($pm_ref, pm)
      set pm_ref = "$&low"
    end
  end
  alter itp acmag = 0
  alter itn acmag = 0
  alter itpr acmag = 0
  alter itnr acmag = 0
end
echo "pm_deg = $pm_ota1"
echo "pm_ref_deg = $pm_ref"
.endc
.end
