change_cmfb: OTA1 output common-mode sense at the reference design's resistance against 800 kohm
* ==============================================================================
* output_cmfb.sp      OTA1 output common-mode sense resistance
* ==============================================================================

* ------------------------------------------------------------------------------
* OTA1 amplifier with a chosen sense resistance
* ------------------------------------------------------------------------------
* ota1_amp with the two averaging resistors as parameters. The reference design
* gives no value for its sense resistors. Its outputs drive 1 kohm, and the
* copies here take 10 kohm, ten times that load, and 170 kohm, the same scaled
* by the 17:1 ratio of supply currents (3.95 mA against 0.23 mA). The 150 fF
* lead capacitors stay.

.subckt ota1_amp_sense inp inn outp outn vcmo ib1 vc1 x1p x1n vrep vavg vsen vdd vss
+ params: rl=76u rb=19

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
xrzp  x1p   czp   vss   rppd w=0.5u l=5.6u
xccp  czp   outp        cap_cmim w=70u l=70u
xrzn  x1n   czn   vss   rppd w=0.5u l=5.6u
xccn  czn   outn        cap_cmim w=70u l=70u

* output common-mode sense
xrap  outp  vavg  vss   rppd w=0.5u l={rl} b={rb}
xran  outn  vavg  vss   rppd w=0.5u l={rl} b={rb}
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
.ends ota1_amp_sense

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------

vdd   vdd   0     {vdd}
vcmo0 vcmo0 0     {vdd/2}
rcmo  vcmo0 vcmo  2k
xccmo vcmo  0     cap_cmim w=60u l=60u

* bias pin sinks, cascode mirror output impedance
ib1   ib1   0     10u
rib1  ib1   0     20meg
ib1a  ib1a  0     10u
rib1a ib1a  0     20meg
ib1b  ib1b  0     10u
rib1b ib1b  0     20meg

* ------------------------------------------------------------------------------
* DC feedback with a forced output difference, AC open loop
* ------------------------------------------------------------------------------
* Each output feeds the opposite input through a 1:2 divider whose foot sits
* at -+vy/2, so the output difference settles at vy. The 1 GH chokes open the
* loop above 1 Hz, and the 1 F couplers bring in the differential test signal.

vfp   footp 0     dc 0
vfn   footn 0     dc 0
vacp  acp   0     dc 0 ac 0.5
vacn  acn   0     dc 0 ac 0.5 180

* 800 kohm, the OTA1 sub-blocks
lfp   op    fbp   1G
lfn   on    fbn   1G
rfp   fbp   inn   1meg
rgp   inn   footp 1meg
rfn   fbn   inp   1meg
rgn   inp   footn 1meg
cacp  acp   inp   1
cacn  acn   inn   1
xcip  op    lp    cap_cmim w=73u l=73u
xcsp  lp    0     cap_cmim w=36.5u l=36.5u
xcin  on    ln    cap_cmim w=73u l=73u
xcsn  ln    0     cap_cmim w=36.5u l=36.5u
rlp   lp    0     1T
rln   ln    0     1T
xwop  op    0     cparasitic c=20f
xwon  on    0     cparasitic c=20f
xamp  inp   inn   op    on    vcmo  ib1   vc1   x1p   x1n   vrep  vavg  vavg  vdd 0 ota1_amp
xcmfb x1p   x1n   vrep  vc1   ib1   vdd   0     ota1_cmfb1

* 170 kohm
lfpa  opa   fbpa  1G
lfna  ona   fbna  1G
rfpa  fbpa  inna  1meg
rgpa  inna  footp 1meg
rfna  fbna  inpa  1meg
rgna  inpa  footn 1meg
cacpa acp   inpa  1
cacna acn   inna  1
xcipa opa   lpa   cap_cmim w=73u l=73u
xcspa lpa   0     cap_cmim w=36.5u l=36.5u
xcina ona   lna   cap_cmim w=73u l=73u
xcsna lna   0     cap_cmim w=36.5u l=36.5u
rlpa  lpa   0     1T
rlna  lna   0     1T
xwopa opa   0     cparasitic c=20f
xwona ona   0     cparasitic c=20f
xampa inpa  inna  opa   ona   vcmo  ib1a  vc1a  x1pa  x1na  vrepa vavga vavga vdd 0 ota1_amp_sense
+     rl=83u rb=3
xcmfa x1pa  x1na  vrepa vc1a  ib1a  vdd   0     ota1_cmfb1

* 10 kohm
lfpb  opb   fbpb  1G
lfnb  onb   fbnb  1G
rfpb  fbpb  innb  1meg
rgpb  innb  footp 1meg
rfnb  fbnb  inpb  1meg
rgnb  inpb  footn 1meg
cacpb acp   inpb  1
cacnb acn   innb  1
xcipb opb   lpb   cap_cmim w=73u l=73u
xcspb lpb   0     cap_cmim w=36.5u l=36.5u
xcinb onb   lnb   cap_cmim w=73u l=73u
xcsnb lnb   0     cap_cmim w=36.5u l=36.5u
rlpb  lpb   0     1T
rlnb  lnb   0     1T
xwopb opb   0     cparasitic c=20f
xwonb onb   0     cparasitic c=20f
xampb inpb  innb  opb   onb   vcmo  ib1b  vc1b  x1pb  x1nb  vrepb vavgb vavgb vdd 0 ota1_amp_sense
+     rl=19.4u rb=0
xcmfb2 x1pb x1nb  vrepb vc1b  ib1b  vdd   0     ota1_cmfb1

.control
set noaskquit

* ------------------------------------------------------------------------------
* Gain at rest and at y1 = +-0.4 V
* ------------------------------------------------------------------------------
* The integrator leaks by a1/A of its state each cycle, with a1 = 0.25 and
* A the DC gain, and that fraction is printed from the least gain.

set g0 = 1000
set ga = 1000
set gb = 1000
foreach vy 0 0.4 -0.4
  alter vfp dc = -$vy/2
  alter vfn dc = $vy/2
  op
  let y = v(op)-v(on)
  let ya = v(opa)-v(ona)
  let yb = v(opb)-v(onb)
  let cm = 1e3*((v(op)+v(on))/2-v(vcmo))
  let cma = 1e3*((v(opa)+v(ona))/2-v(vcmo))
  let cmb = 1e3*((v(opb)+v(onb))/2-v(vcmo))
  let iq = 1e6*@n.xamp.xmnop.nsg13_lv_nmos[ids]
  let iqb = 1e6*@n.xampb.xmnop.nsg13_lv_nmos[ids]
  echo "y1 $vy V: outputs $&y, $&ya, $&yb V; common mode from vcmo $&cm, $&cma, $&cmb mV"
  echo "y1 $vy V: output NMOS current $&iq uA at 800 kohm, $&iqb uA at 10 kohm"
  ac dec 10 1 100
  let a = db(op-on)
  let aa = db(opa-ona)
  let ab = db(opb-onb)
  meas ac gain find a at=10
  meas ac gaina find aa at=10
  meas ac gainb find ab at=10
  let low = min($g0, gain)
  set g0 = "$&low"
  let low = min($ga, gaina)
  set ga = "$&low"
  let low = min($gb, gainb)
  set gb = "$&low"
end

let leak = 1e6*0.25/10^($g0/20)
let leaka = 1e6*0.25/10^($ga/20)
let leakb = 1e6*0.25/10^($gb/20)
echo "gain_db = $g0"
echo "gain_170k_db = $ga"
echo "gain_10k_db = $gb"
echo "leak_ppm = $&leak"
echo "leak_170k_ppm = $&leaka"
echo "leak_10k_ppm = $&leakb"
.endc
.end
