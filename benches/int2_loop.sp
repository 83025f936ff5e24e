int2_loop: OTA2 differential loop gain in the second integrator, p1, p2 and reset
* ==============================================================================
* int2_loop.sp        OTA2 phase margin in the product integrator network
* ==============================================================================

.include ../ip/integrator1.spice
.include ../ip/integrator2.spice

* ------------------------------------------------------------------------------
* Supplies, references and bias
* ------------------------------------------------------------------------------

vsup   vdd   0     {vdd}
iref   vdd   ibias 10u
xbias  ibias vcmo vcmi ib1 ib2 vdd 0 bias

vrefp  refps 0     0.85
rrefp  refps refp  50
vrefn  refns 0     0.35
rrefn  refns refn  50

* input at its common mode through 10 kohm per side, with the pads
vip    inps  0     0.6
rip    inps  vinp  10k
vin    inns  0     0.6
rin    inns  vinn  10k
xcip   vinp  0     cparasitic c=1p
xcin   vinn  0     cparasitic c=1p

* top-level wire loads of the modulator
xwy1p  y1p   0     cparasitic c=30f
xwy1n  y1n   0     cparasitic c=30f
xwy2p  outp  0     cparasitic c=20f
xwy2n  outn  0     cparasitic c=20f
xwrp   refp  0     cparasitic c=50f
xwrn   refn  0     cparasitic c=50f
xwq    q     0     cparasitic c=10f

* ------------------------------------------------------------------------------
* Static phases, set per state in the control section
* ------------------------------------------------------------------------------

vp1    p1        0 0
vp1b   p1b       0 0
vp1d   p1d       0 0
vp1db  p1db      0 0
vp2    p2        0 0
vp2b   p2b       0 0
vp2d   p2d       0 0
vp2db  p2db      0 0
vdh    dac_hi    0 0
vdhb   dac_hi_b  0 0
vdl    dac_lo    0 0
vdlb   dac_lo_b  0 0
vrst   int_rst   0 0
vrstb  int_rst_b 0 0

* The comparator is held in its reset phase. Evaluating with balanced inputs,
* the operating point lands on the latch's metastable point.
vclk   clkc      0 0

* ------------------------------------------------------------------------------
* First integrator, the driver of y1
* ------------------------------------------------------------------------------

xint1  vinp vinn refp refn y1p y1n vcmi vcmo ib1
+      p1 p1b p1d p1db p2 p2b dac_hi dac_hi_b dac_lo dac_lo_b int_rst int_rst_b vdd 0
+      integrator1

* ------------------------------------------------------------------------------
* Second integrator, broken between its network and OTA2
* ------------------------------------------------------------------------------

xnet   y1p y1n refp refn outp outn fsp fsn vcmi vcmo p1 p1b p1d p1db p2 p2b
+      p2d p2db dac_hi dac_hi_b dac_lo dac_lo_b int_rst int_rst_b vdd 0
+      int2_net

* Tian probes, differential: v(g) - v(f) = vz, iz into g
vzp    gsp   fsp   dc 0 ac 0
vzn    gsn   fsn   dc 0 ac 0 180
izp    0     gsp   dc 0 ac 0
izn    0     gsn   dc 0 ac 0 180

xota   gsp gsn outp outn vcmo ib2 p1 p1b p2 p2b vdd 0 ota2

* comparator on the outputs
xcmp   outp  outn  clkc  q     qb    vdd   0     comparator

* ------------------------------------------------------------------------------
* Bench-only DC paths
* ------------------------------------------------------------------------------
* The summing nodes of both integrators and the CMFB node float in a static
* state. 1e15 H puts the corner below 0.01 Hz on a few hundred fF. The CMFB
* node (reached by its flattened name) is held at the switched loop's steady
* state, vbnref + output common mode - vcmo. A converged operating point
* leaves no voltage across an inductor, so the check below also catches a
* transient fallback.

lsp    fsp   vcmi  1e15
lsn    fsn   vcmi  1e15
lsp1   xint1.sump vcmi 1e15
lsn1   xint1.sumn vcmi 1e15
ecm    vcmfbdc 0   vol='v(xota.vbnref) + 0.5*(v(outp)+v(outn)) - v(vcmo)'
lcm    vcmfbdc xota.vcmfb 1e15

.control

* The supply is read from the first operating point, because a phase source
* altered to {vdd} here would take 0.
op
let vv = v(vdd)
set vsup = "$&vv"
set operr = 0
set operr1 = 0

* States: 2 is p2 with dac_hi, 1 is p1, 0 is reset held in p1.
foreach state 2 1 0
  if $state = 2
    set name = p2
    alter vp1   dc = 0
    alter vp1b  dc = $vsup
    alter vp1d  dc = 0
    alter vp1db dc = $vsup
    alter vp2   dc = $vsup
    alter vp2b  dc = 0
    alter vp2d  dc = $vsup
    alter vp2db dc = 0
    alter vdh   dc = $vsup
    alter vdhb  dc = 0
    alter vdl   dc = 0
    alter vdlb  dc = $vsup
    alter vrst  dc = 0
    alter vrstb dc = $vsup
  else
    set name = p1
    alter vp1   dc = $vsup
    alter vp1b  dc = 0
    alter vp1d  dc = $vsup
    alter vp1db dc = 0
    alter vp2   dc = 0
    alter vp2b  dc = $vsup
    alter vp2d  dc = 0
    alter vp2db dc = $vsup
    alter vdh   dc = 0
    alter vdhb  dc = $vsup
    alter vdl   dc = 0
    alter vdlb  dc = $vsup
    alter vrst  dc = 0
    alter vrstb dc = $vsup
  end
  if $state = 0
    set name = reset
    alter vrst  dc = $vsup
    alter vrstb dc = 0
  end

  * operating point
  op
  let err = 1e3*max(max(abs(v(fsp)-v(vcmi)), abs(v(fsn)-v(vcmi))), abs(v(xota.vcmfb)-v(vcmfbdc)))
  let errs = max(err, $operr)
  set operr = "$&errs"
  let err1 = 1e3*max(abs(v(xint1.sump)-v(vcmi)), abs(v(xint1.sumn)-v(vcmi)))
  let errs1 = max(err1, $operr1)
  set operr1 = "$&errs1"
  let y1op = 1e3*(v(y1p)-v(y1n))
  let y1cm = 1e3*(0.5*(v(y1p)+v(y1n)) - v(vcmo))
  let vsp = v(fsp)
  let vsn = v(fsn)
  let vop = v(outp)
  let von = v(outn)
  let ocm = 1e3*(0.5*(v(outp)+v(outn)) - v(vcmo))
  echo "op_sump_{$name}_v = $&vsp"
  echo "op_sumn_{$name}_v = $&vsn"
  echo "op_outp_{$name}_v = $&vop"
  echo "op_outn_{$name}_v = $&von"
  echo "op_error_{$name}_mv = $&err"
  echo "out_cm_{$name}_mv = $&ocm"
  echo "op_y1_{$name}_mv = $&y1op"
  echo "op_y1_cm_{$name}_mv = $&y1cm"

  * Tian double injection, voltage then current
  alter izp acmag=0
  alter izn acmag=0
  alter vzp acmag=1
  alter vzn acmag=1
  ac dec 20 1k 10g
  let tv = -(v(fsp)-v(fsn))/(v(gsp)-v(gsn))
  set injv = $curplot
  alter vzp acmag=0
  alter vzn acmag=0
  alter izp acmag=1
  alter izn acmag=1
  ac dec 20 1k 10g
  let idf = 0.5*(i(vzp)-i(vzn))
  let ti = idf/(1-idf)
  let tl = ({$injv}.tv*ti - 1)/({$injv}.tv + ti + 2)
  let tdb = db(tl)
  let tph = 180/pi*cph(tl)
  let gmax = vecmax(tdb)
  let glow = tdb[0]
  echo "loop_gain_{$name}_db = $&glow"
  echo "loop_gain_max_{$name}_db = $&gmax"

  * A loop gain below 0 dB at every frequency has no crossing to measure.
  * That is expected in reset, with the outputs shorted, and is a failure in
  * p1 or p2, where the margin is then reported as 0.
  if gmax > 0
    meas ac ugf when tdb=0 fall=1
    meas ac phase find tph when tdb=0 fall=1
    meas ac phasel find tph when tdb=0 fall=last
    let pm = min(180+phase, 180+phasel)
    let ugfm = ugf/1e6
    set pm_{$name} = "$&pm"
    echo "pm_{$name}_deg = $&pm"
    echo "ugf_{$name}_mhz = $&ugfm"
  else
    if $state = 0
      set pm_{$name} = 180
    else
      set pm_{$name} = 0
    end
    echo "loop gain in $name below 0 dB at every frequency"
  end
  alter izp acmag=0
  alter izn acmag=0
end

* summary
let pmmin = min(min($pm_p1, $pm_p2), $pm_reset)
echo "op_error_mv = $operr"
echo "op_int1_error_mv = $operr1"
echo "pm_deg = $&pmmin"
.endc
.end
