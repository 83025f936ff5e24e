ota2_cm_loop: OTA2 switched-capacitor common-mode loop gain, p1, p2 and reset states
* ==============================================================================
* ota2_cm_loop.sp     OTA2 common-mode loop phase margin
* ==============================================================================

.include ../ip/integrator1.spice
.include ../ip/integrator2.spice

* ------------------------------------------------------------------------------
* Front end of one copy: bias, references, input and first integrator
* ------------------------------------------------------------------------------
* Each copy of the second integrator gets its own, so that both see the same
* driver of y1 and the same bias.

.subckt ota2_cm_loop_front y1p y1n refp refn vcmi vcmo ib2
+ p1 p1b p1d p1db p2 p2b dac_hi dac_hi_b dac_lo dac_lo_b int_rst int_rst_b vdd vss

* bias and references
iref   vdd   ibias 10u
xbias  ibias vcmo vcmi ib1 ib2 vdd vss bias

vrefp  refps vss   0.85
rrefp  refps refp  50
vrefn  refns vss   0.35
rrefn  refns refn  50

* input at its common mode through 10 kohm per side, with the pads
vip    inps  vss   0.6
rip    inps  vinp  10k
vin    inns  vss   0.6
rin    inns  vinn  10k
xcip   vinp  vss   cparasitic c=1p
xcin   vinn  vss   cparasitic c=1p

* first integrator, the driver of y1
xint1  vinp vinn refp refn y1p y1n vcmi vcmo ib1
+      p1 p1b p1d p1db p2 p2b dac_hi dac_hi_b dac_lo dac_lo_b int_rst int_rst_b vdd vss
+      integrator1

* top-level wire loads of the modulator
xwy1p  y1p   vss   cparasitic c=30f
xwy1n  y1n   vss   cparasitic c=30f
xwrp   refp  vss   cparasitic c=50f
xwrn   refn  vss   cparasitic c=50f
.ends ota2_cm_loop_front

* ------------------------------------------------------------------------------
* Supply, and static phases set per state in the control section
* ------------------------------------------------------------------------------

vsup   vdd       0 {vdd}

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

* The comparators are held in their reset phase. Evaluating with balanced
* inputs, the operating point lands on the latch's metastable point.
vclk   clkc      0 0

* ------------------------------------------------------------------------------
* OTA2 split at its CMFB node, in the integrator network
* ------------------------------------------------------------------------------
* The loop is broken where the sampled loop is continuous in every phase,
* between the CMFB capacitors (Cc with the bank that is connected) and the
* gates of the folding sinks. The split copy is the cell's own two halves.

xfront y1p y1n refp refn vcmi vcmo ib2 p1 p1b p1d p1db p2 p2b
+      dac_hi dac_hi_b dac_lo dac_lo_b int_rst int_rst_b vdd 0
+      ota2_cm_loop_front
xnet   y1p y1n refp refn outp outn sump sumn vcmi vcmo p1 p1b p1d p1db p2 p2b
+      p2d p2db dac_hi dac_hi_b dac_lo dac_lo_b int_rst int_rst_b vdd 0
+      int2_net
xcore  sump sumn outp outn gcm vbnref ib2 vdd 0 ota2_core
xcmfb  outp outn fcm vcmo vbnref p1 p1b p2 p2b vdd 0 ota2_cmfb
xcmp   outp  outn  clkc  q     qb    vdd   0     comparator
xwy2p  outp  0     cparasitic c=20f
xwy2n  outn  0     cparasitic c=20f
xwq    q     0     cparasitic c=10f

* Tian probe: v(gcm) - v(fcm) = vz, iz into gcm
vz     gcm   fcm   dc 0 ac 0
iz     0     gcm   dc 0 ac 0

* ------------------------------------------------------------------------------
* The whole integrator in a second copy
* ------------------------------------------------------------------------------
* Its operating point must equal the split copy's.

xfrontw y1pw y1nw refpw refnw vcmiw vcmow ib2w p1 p1b p1d p1db p2 p2b
+      dac_hi dac_hi_b dac_lo dac_lo_b int_rst int_rst_b vdd 0
+      ota2_cm_loop_front
xintw  y1pw y1nw refpw refnw outpw outnw vcmiw vcmow ib2w p1 p1b p1d p1db p2 p2b
+      p2d p2db dac_hi dac_hi_b dac_lo dac_lo_b int_rst int_rst_b vdd 0
+      integrator2
xcmpw  outpw outnw clkc  qw    qbw   vdd   0     comparator
xwy2pw outpw 0     cparasitic c=20f
xwy2nw outnw 0     cparasitic c=20f
xwqw   qw    0     cparasitic c=10f

* ------------------------------------------------------------------------------
* Bench-only DC paths
* ------------------------------------------------------------------------------
* Summing nodes of both integrators to vcmi and CMFB nodes to the switched
* loop's steady state (vbnref + output common mode - vcmo), through 1e15 H, a
* corner below 0.01 Hz. A converged operating point leaves no voltage across
* an inductor, so the check below also catches a transient fallback.

lsp    sump  vcmi  1e15
lsn    sumn  vcmi  1e15
ecm    cmdc  0     vol='v(vbnref) + 0.5*(v(outp)+v(outn)) - v(vcmo)'
lcm    cmdc  fcm   1e15
lsp1   xfront.xint1.sump vcmi 1e15
lsn1   xfront.xint1.sumn vcmi 1e15
lspw   xintw.sump vcmiw 1e15
lsnw   xintw.sumn vcmiw 1e15
ecmw   cmdcw 0     vol='v(xintw.xota.vbnref) + 0.5*(v(outpw)+v(outnw)) - v(vcmow)'
lcmw   cmdcw xintw.xota.vcmfb 1e15
lsp1w  xfrontw.xint1.sump vcmiw 1e15
lsn1w  xfrontw.xint1.sumn vcmiw 1e15

.control

* The supply is read from the first operating point, because a phase source
* altered to {vdd} here would take 0.
op
let vv = v(vdd)
set vsup = "$&vv"
set operr = 0
set splitmax = 0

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
  let e1 = max(max(abs(v(sump)-v(vcmi)), abs(v(sumn)-v(vcmi))), abs(v(fcm)-v(cmdc)))
  let e2 = max(max(abs(v(xintw.sump)-v(vcmiw)), abs(v(xintw.sumn)-v(vcmiw))), abs(v(xintw.xota.vcmfb)-v(cmdcw)))
  let e3 = max(abs(v(xfront.xint1.sump)-v(vcmi)), abs(v(xfront.xint1.sumn)-v(vcmi)))
  let e4 = max(abs(v(xfrontw.xint1.sump)-v(vcmiw)), abs(v(xfrontw.xint1.sumn)-v(vcmiw)))
  let err = 1e3*max(max(e1, e2), max(e3, e4))
  let errs = max(err, $operr)
  set operr = "$&errs"
  let split = 1e3*max(abs(v(outp)-v(outpw)), abs(v(outn)-v(outnw)))
  let splits = max(split, $splitmax)
  set splitmax = "$&splits"
  let vsp = v(xintw.sump)
  let vsn = v(xintw.sumn)
  let vop = v(outpw)
  let von = v(outnw)
  echo "op_sump_{$name}_v = $&vsp"
  echo "op_sumn_{$name}_v = $&vsn"
  echo "op_outp_{$name}_v = $&vop"
  echo "op_outn_{$name}_v = $&von"
  echo "op_error_{$name}_mv = $&err"
  echo "split_error_{$name}_mv = $&split"

  * Tian double injection, voltage then current. A loop gain below 0 dB at
  * every frequency has no crossing, and the margin is then reported as 0
  * (180 in reset, which is not a failure).
  alter iz acmag=0
  alter vz acmag=1
  ac dec 20 1k 10g
  let tv = -v(fcm)/v(gcm)
  set injv = $curplot
  alter vz acmag=0
  alter iz acmag=1
  ac dec 20 1k 10g
  let ti = i(vz)/(1 - i(vz))
  let tl = ({$injv}.tv*ti - 1)/({$injv}.tv + ti + 2)
  let tdb = db(tl)
  let tph = 180/pi*cph(tl)
  let gmax = vecmax(tdb)
  let glow = tdb[0]
  echo "loop_gain_{$name}_db = $&glow"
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
  alter iz acmag=0
end

* summary
* An operating point more than 10 mV off, or a transient fallback, voids the
* margins, so pm_deg is reported as 0 to fail its row.
let pmmin = min(min($pm_p1, $pm_p2), $pm_reset)
if $operr > 10
  let pmmin = 0
end
echo "op_error_mv = $operr"
echo "split_error_mv = $splitmax"
echo "pm_deg = $&pmmin"
.endc
.end
