ota1_cm_loop: OTA1 common-mode loop margins in the first integrator, p1, p2 and reset
* ==============================================================================
* ota1_cm_loop.sp          OTA1 output and first-stage CM loop margins
* ==============================================================================

.include ../ip/integrator1.spice
.include ../ip/integrator2.spice

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------

vdd   vdd   0     {vdd}

vrefp refp0 0     0.85
rrefp refp0 refp  50
vrefn refn0 0     0.35
rrefn refn0 refn  50

vinp  vinp0 0     0.6
rinp  vinp0 vinp  10k
vinn  vinn0 0     0.6
rinn  vinn0 vinn  10k

xwrp  refp  0     cparasitic c=50f
xwrn  refn  0     cparasitic c=50f

* ------------------------------------------------------------------------------
* Bias, a block for each copy
* ------------------------------------------------------------------------------
* Each copy below has a bias block of its own, which feeds vcmi, vcmo, ib1
* and ib2 to its first and second integrator as in the product.

iiba   vdd    ibiasa 10u
riba   vdd    ibiasa 100meg
xciba  ibiasa 0      cparasitic c=1p
iibb   vdd    ibiasb 10u
ribb   vdd    ibiasb 100meg
xcibb  ibiasb 0      cparasitic c=1p
iibc   vdd    ibiasc 10u
ribc   vdd    ibiasc 100meg
xcibc  ibiasc 0      cparasitic c=1p

xbiasa ibiasa vcmoa  vcmia  ib1a   ib2a   vdd    0      bias
xbiasb ibiasb vcmob  vcmib  ib1b   ib2b   vdd    0      bias
xbiasc ibiasc vcmoc  vcmic  ib1c   ib2c   vdd    0      bias

* ------------------------------------------------------------------------------
* Static phases, set per state in the control section
* ------------------------------------------------------------------------------

vp1   p1        0 0
vp1b  p1b       0 0
vp1d  p1d       0 0
vp1db p1db      0 0
vp2   p2        0 0
vp2b  p2b       0 0
vp2d  p2d       0 0
vp2db p2db      0 0
vdh   dac_hi    0 0
vdhb  dac_hi_b  0 0
vdl   dac_lo    0 0
vdlb  dac_lo_b  0 0
vrst  int_rst   0 0
vrstb int_rst_b 0 0

* The comparators are held in their reset phase. Evaluating with balanced
* inputs, the operating point lands on the latch's metastable point.
vclk  clkc      0 0

* ------------------------------------------------------------------------------
* Copy a: output common-mode loop, broken at the averaged output
* ------------------------------------------------------------------------------
* ota1_open is the extracted OTA1 with both loops ending on ports. The probe
* sits between the resistive averager (vavgd, driver side) and the CMFB2
* pair gates (vavgl).

xneta vinp vinn refp refn yap yan sap san vcmia
+     p1 p1b p1d p1db p2 p2b dac_hi dac_hi_b dac_lo dac_lo_b int_rst int_rst_b vdd 0
+     int1_net
xopa  sap   san   yap   yan   vcmoa ib1a  vdd   0     vc1o  vc1o  vavgd vavgl ota1_open
vtp   vavgl vavgd dc 0 ac 1
itp   0     vavgd dc 0 ac 0

* ------------------------------------------------------------------------------
* Copy b: first-stage common-mode loop, broken at the load gates
* ------------------------------------------------------------------------------
* The probe sits between the CMFB1 output (vc1c) and the first-stage load
* gates (vc1a).

xnetb vinp vinn refp refn ybp ybn sbp sbn vcmib
+     p1 p1b p1d p1db p2 p2b dac_hi dac_hi_b dac_lo dac_lo_b int_rst int_rst_b vdd 0
+     int1_net
xopb  sbp   sbn   ybp   ybn   vcmob ib1b  vdd   0     vc1c  vc1a  vavgb vavgb ota1_open
vt1   vc1a  vc1c  dc 0 ac 0
it1   0     vc1c  dc 0 ac 0

* ------------------------------------------------------------------------------
* Copy c: the whole integrator, to check that the split copies match it
* ------------------------------------------------------------------------------

xintc vinp vinn refp refn ycp ycn vcmic vcmoc ib1c
+     p1 p1b p1d p1db p2 p2b dac_hi dac_hi_b dac_lo dac_lo_b int_rst int_rst_b vdd 0
+     integrator1

* ------------------------------------------------------------------------------
* Next stages of each copy, with the top-level wire loads
* ------------------------------------------------------------------------------

xint2a yap yan refp refn y2ap y2an vcmia vcmoa ib2a
+      p1 p1b p1d p1db p2 p2b p2d p2db dac_hi dac_hi_b dac_lo dac_lo_b int_rst int_rst_b vdd 0
+      integrator2
xcmpa y2ap  y2an  clkc  qa    qba   vdd   0     comparator

xint2b ybp ybn refp refn y2bp y2bn vcmib vcmob ib2b
+      p1 p1b p1d p1db p2 p2b p2d p2db dac_hi dac_hi_b dac_lo dac_lo_b int_rst int_rst_b vdd 0
+      integrator2
xcmpb y2bp  y2bn  clkc  qb1   qbb   vdd   0     comparator

xint2c ycp ycn refp refn y2cp y2cn vcmic vcmoc ib2c
+      p1 p1b p1d p1db p2 p2b p2d p2db dac_hi dac_hi_b dac_lo dac_lo_b int_rst int_rst_b vdd 0
+      integrator2
xcmpc y2cp  y2cn  clkc  qc    qbc   vdd   0     comparator

xwyap yap   0     cparasitic c=30f
xwyan yan   0     cparasitic c=30f
xwybp ybp   0     cparasitic c=30f
xwybn ybn   0     cparasitic c=30f
xwycp ycp   0     cparasitic c=30f
xwycn ycn   0     cparasitic c=30f
xwzap y2ap  0     cparasitic c=20f
xwzan y2an  0     cparasitic c=20f
xwzbp y2bp  0     cparasitic c=20f
xwzbn y2bn  0     cparasitic c=20f
xwzcp y2cp  0     cparasitic c=20f
xwzcn y2cn  0     cparasitic c=20f
xwqa  qa    0     cparasitic c=10f
xwqb  qb1   0     cparasitic c=10f
xwqc  qc    0     cparasitic c=10f

* ------------------------------------------------------------------------------
* Bench-only DC paths
* ------------------------------------------------------------------------------
* Summing nodes to vcmi, and each second-integrator CMFB node to its switched
* loop's steady state (vbnref + output common mode - vcmo). A converged
* operating point leaves no voltage across an inductor, so the check below
* also catches a transient fallback.

lsap  sap   vcmia 1T
lsan  san   vcmia 1T
lsbp  sbp   vcmib 1T
lsbn  sbn   vcmib 1T
lscp  xintc.sump vcmic 1T
lscn  xintc.sumn vcmic 1T

ls2ap xint2a.sump vcmia 1e15
ls2an xint2a.sumn vcmia 1e15
ls2bp xint2b.sump vcmib 1e15
ls2bn xint2b.sumn vcmib 1e15
ls2cp xint2c.sump vcmic 1e15
ls2cn xint2c.sumn vcmic 1e15
ecma  cmadc 0     vol='v(xint2a.xota.vbnref) + 0.5*(v(y2ap)+v(y2an)) - v(vcmoa)'
lcma  cmadc xint2a.xota.vcmfb 1e15
ecmb  cmbdc 0     vol='v(xint2b.xota.vbnref) + 0.5*(v(y2bp)+v(y2bn)) - v(vcmob)'
lcmb  cmbdc xint2b.xota.vcmfb 1e15
ecmc  cmcdc 0     vol='v(xint2c.xota.vbnref) + 0.5*(v(y2cp)+v(y2cn)) - v(vcmoc)'
lcmc  cmcdc xint2c.xota.vcmfb 1e15

.control
set noaskquit

* The supply is read from the first operating point, because a phase source
* altered to {vdd} here would take 0.
op
let vh = v(vdd)
set vh = "$&vh"
set operr = 0
set splitmax = 0

* States: 2 is p2 with dac_hi, 1 is p1, 0 is reset held in p1.
foreach state 2 1 0
  if $state = 2
    set name = p2
    alter vp1   dc = 0
    alter vp1b  dc = $vh
    alter vp1d  dc = 0
    alter vp1db dc = $vh
    alter vp2   dc = $vh
    alter vp2b  dc = 0
    alter vp2d  dc = $vh
    alter vp2db dc = 0
    alter vdh   dc = $vh
    alter vdhb  dc = 0
    alter vdl   dc = 0
    alter vdlb  dc = $vh
    alter vrst  dc = 0
    alter vrstb dc = $vh
  else
    set name = p1
    alter vp1   dc = $vh
    alter vp1b  dc = 0
    alter vp1d  dc = $vh
    alter vp1db dc = 0
    alter vp2   dc = 0
    alter vp2b  dc = $vh
    alter vp2d  dc = 0
    alter vp2db dc = $vh
    alter vdh   dc = 0
    alter vdhb  dc = $vh
    alter vdl   dc = 0
    alter vdlb  dc = $vh
    alter vrst  dc = 0
    alter vrstb dc = $vh
  end
  if $state = 0
    set name = reset
    alter vrst  dc = $vh
    alter vrstb dc = 0
  end

  * operating point
  op
  let e1 = max(max(abs(v(sap)-v(vcmia)), abs(v(san)-v(vcmia))), max(abs(v(sbp)-v(vcmib)), abs(v(sbn)-v(vcmib))))
  let e2 = max(abs(v(xintc.sump)-v(vcmic)), abs(v(xintc.sumn)-v(vcmic)))
  let e3 = max(max(abs(v(xint2a.sump)-v(vcmia)), abs(v(xint2a.sumn)-v(vcmia))), abs(v(xint2a.xota.vcmfb)-v(cmadc)))
  let e4 = max(max(abs(v(xint2b.sump)-v(vcmib)), abs(v(xint2b.sumn)-v(vcmib))), abs(v(xint2b.xota.vcmfb)-v(cmbdc)))
  let e5 = max(max(abs(v(xint2c.sump)-v(vcmic)), abs(v(xint2c.sumn)-v(vcmic))), abs(v(xint2c.xota.vcmfb)-v(cmcdc)))
  let err = 1e3*max(max(max(e1, e2), max(e3, e4)), e5)
  let errs = max(err, $operr)
  set operr = "$&errs"
  let split = 1e3*max(max(abs(v(yap)-v(ycp)), abs(v(yan)-v(ycn))), max(abs(v(ybp)-v(ycp)), abs(v(ybn)-v(ycn))))
  let splits = max(split, $splitmax)
  set splitmax = "$&splits"
  let vsp = v(xintc.sump)
  let vsn = v(xintc.sumn)
  let vop = v(ycp)
  let von = v(ycn)
  echo "op_sump_{$name}_v = $&vsp"
  echo "op_sumn_{$name}_v = $&vsn"
  echo "op_outp_{$name}_v = $&vop"
  echo "op_outn_{$name}_v = $&von"
  echo "op_error_{$name}_mv = $&err"
  echo "split_error_{$name}_mv = $&split"

  * Tian double injection, voltage then current. With V on the loop side and
  * I flowing into it, Q = 2 (I1 V2 - V1 I2) + V1 + I2 and T = (1 - Q) / Q.
  * A loop gain below 0 dB at every frequency has no crossing, and the margin
  * is then reported as 0 (180 in reset, which is not a failure).

  * output common-mode loop
  alter vt1 acmag = 0
  alter it1 acmag = 0
  alter itp acmag = 0
  alter vtp acmag = 1
  ac dec 40 100 2g
  set injv = $curplot
  alter vtp acmag = 0
  alter itp acmag = 1
  ac dec 40 100 2g
  let v1 = {$injv}.vavgl
  let i1 = -{$injv}.vtp#branch
  let v2 = vavgl
  let i2 = -vtp#branch
  let q = 2*(i1*v2-v1*i2)+v1+i2
  let tdb = db((1-q)/q)
  let tph = 180/pi*cph((1-q)/q)
  let gmax = vecmax(tdb)
  let glow = tdb[0]
  echo "gain_outcm_{$name}_db = $&glow"
  if gmax > 0
    meas ac ugf when tdb=0 fall=1
    meas ac phase find tph when tdb=0 fall=1
    meas ac phasel find tph when tdb=0 fall=last
    let pm = min(180+phase, 180+phasel)
    let ugfm = ugf/1e6
    set pmo_{$name} = "$&pm"
    echo "pm_outcm_{$name}_deg = $&pm"
    echo "ugf_outcm_{$name}_mhz = $&ugfm"
  else
    if $state = 0
      set pmo_{$name} = 180
    else
      set pmo_{$name} = 0
    end
    echo "output common-mode loop gain in $name below 0 dB at every frequency"
  end

  * first-stage common-mode loop
  alter itp acmag = 0
  alter vt1 acmag = 1
  ac dec 40 100 2g
  set injv = $curplot
  alter vt1 acmag = 0
  alter it1 acmag = 1
  ac dec 40 100 2g
  let v1 = {$injv}.vc1a
  let i1 = -{$injv}.vt1#branch
  let v2 = vc1a
  let i2 = -vt1#branch
  let q = 2*(i1*v2-v1*i2)+v1+i2
  let tdb = db((1-q)/q)
  let tph = 180/pi*cph((1-q)/q)
  let gmax = vecmax(tdb)
  let glow = tdb[0]
  echo "gain_x1cm_{$name}_db = $&glow"
  if gmax > 0
    meas ac ugf when tdb=0 fall=1
    meas ac phase find tph when tdb=0 fall=1
    meas ac phasel find tph when tdb=0 fall=last
    let pm = min(180+phase, 180+phasel)
    let ugfm = ugf/1e6
    set pmx_{$name} = "$&pm"
    echo "pm_x1cm_{$name}_deg = $&pm"
    echo "ugf_x1cm_{$name}_mhz = $&ugfm"
  else
    if $state = 0
      set pmx_{$name} = 180
    else
      set pmx_{$name} = 0
    end
    echo "first-stage common-mode loop gain in $name below 0 dB at every frequency"
  end
  alter it1 acmag = 0
end

* summary
* An operating point more than 10 mV off, or a transient fallback, voids the
* margins, so pm_deg is reported as 0 to fail its row.
let pmout = min(min($pmo_p2, $pmo_p1), $pmo_reset)
let pmx1 = min(min($pmx_p2, $pmx_p1), $pmx_reset)
let pmall = min(pmout, pmx1)
if $operr > 10
  let pmall = 0
end
echo "op_error_mv = $operr"
echo "split_error_mv = $splitmax"
echo "pm_outcm_deg = $&pmout"
echo "pm_x1cm_deg = $&pmx1"
echo "pm_deg = $&pmall"
.endc
.end
