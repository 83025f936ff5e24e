int1_loop: OTA1 differential loop gain in the first integrator, p1, p2 and reset
* ==============================================================================
* int1_loop.sp          OTA1 loop margin in the product integrator network
* ==============================================================================

.include ../ip/integrator1.spice
.include ../ip/integrator2.spice

* ------------------------------------------------------------------------------
* Supplies, references and bias
* ------------------------------------------------------------------------------

vdd   vdd   0     {vdd}

* bench current with its source resistance and pad
iib   vdd   ibias 10u
rib   vdd   ibias 100meg
xcib  ibias 0     cparasitic c=1p
xbias ibias vcmo  vcmi  ib1   ib2   vdd   0     bias

vrefp refp0 0     0.85
rrefp refp0 refp  50
vrefn refn0 0     0.35
rrefn refn0 refn  50

vinp  vinp0 0     0.6
rinp  vinp0 vinp  10k
vinn  vinn0 0     0.6
rinn  vinn0 vinn  10k

* top-level wire loads of the modulator
xwy1p y1p   0     cparasitic c=30f
xwy1n y1n   0     cparasitic c=30f
xwy2p y2p   0     cparasitic c=20f
xwy2n y2n   0     cparasitic c=20f
xwrp  refp  0     cparasitic c=50f
xwrn  refn  0     cparasitic c=50f
xwq   q     0     cparasitic c=10f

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

* The comparator is held in its reset phase. Evaluating with balanced inputs,
* the operating point lands on the latch's metastable point.
vclk  clkc      0 0

* ------------------------------------------------------------------------------
* First integrator, broken between OTA1 and its network
* ------------------------------------------------------------------------------
* OTA1 drives op/on, and the network with its loads hangs on y1p/y1n.
* Antiphase injection keeps the probe in differential mode, so the output
* common-mode loop inside OTA1 stays closed.

xnet1 vinp vinn refp refn y1p y1n s1p s1n vcmi
+     p1 p1b p1d p1db p2 p2b dac_hi dac_hi_b dac_lo dac_lo_b int_rst int_rst_b vdd 0
+     int1_net
xota1 s1p   s1n   op    on    vcmo  ib1   vdd   0     ota1

vtp   y1p   op    dc 0 ac 1
vtn   y1n   on    dc 0 ac 1 180
itp   0     op    dc 0 ac 0
itn   0     on    dc 0 ac 0

* ------------------------------------------------------------------------------
* Next stages
* ------------------------------------------------------------------------------

xint2 y1p y1n refp refn y2p y2n vcmi vcmo ib2
+     p1 p1b p1d p1db p2 p2b p2d p2db dac_hi dac_hi_b dac_lo dac_lo_b int_rst int_rst_b vdd 0
+     integrator2
xcmp  y2p   y2n   clkc  q     qb    vdd   0     comparator

* ------------------------------------------------------------------------------
* Bench-only DC paths
* ------------------------------------------------------------------------------
* Summing nodes to vcmi through 1 TH, a corner near 0.05 Hz on Ci1 and Cs1.
* The second integrator's summing nodes go to vcmi and its CMFB node to the
* switched loop's steady state (vbnref + output common mode - vcmo), through
* 1e15 H. A converged operating point leaves no voltage across an inductor,
* so the check below also catches a transient fallback.

lsump s1p   vcmi  1T
lsumn s1n   vcmi  1T

* The Cd2 left plates float while p1 and the DAC phases are low. They go to
* vcmi through 1 Gohm, 0.25 ms with Cd2, because at slow_cold switch leakage
* alone leaves the reset operating point without a solution.
rfdp  xint2.dlp vcmi 1G
rfdn  xint2.dln vcmi 1G
ls2p  xint2.sump vcmi 1e15
ls2n  xint2.sumn vcmi 1e15
ecm2  cm2dc 0     vol='v(xint2.xota.vbnref) + 0.5*(v(y2p)+v(y2n)) - v(vcmo)'
lcm2  cm2dc xint2.xota.vcmfb 1e15

.control
set noaskquit

* The supply is read from the first operating point, because a phase source
* altered to {vdd} here would take 0.
op
let vh = v(vdd)
set vh = "$&vh"
set operr = 0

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
  let err = 1e3*max(abs(v(s1p)-v(vcmi)), abs(v(s1n)-v(vcmi)))
  let err2 = 1e3*max(max(abs(v(xint2.sump)-v(vcmi)), abs(v(xint2.sumn)-v(vcmi))), abs(v(xint2.xota.vcmfb)-v(cm2dc)))
  let errs = max(max(err, err2), $operr)
  set operr = "$&errs"
  let vsp = v(s1p)
  let vsn = v(s1n)
  let vop = v(y1p)
  let von = v(y1n)
  echo "op_sump_{$name}_v = $&vsp"
  echo "op_sumn_{$name}_v = $&vsn"
  echo "op_outp_{$name}_v = $&vop"
  echo "op_outn_{$name}_v = $&von"
  echo "op_sum_error_{$name}_mv = $&err"
  echo "op_load_error_{$name}_mv = $&err2"

  * Tian double injection, voltage then current. With V on the loop side and
  * I flowing into it, Q = 2 (I1 V2 - V1 I2) + V1 + I2 and T = (1 - Q) / Q.
  alter itp acmag = 0
  alter itn acmag = 0
  alter vtp acmag = 1
  alter vtn acmag = 1
  ac dec 40 1k 2g
  set injv = $curplot
  alter vtp acmag = 0
  alter vtn acmag = 0
  alter itp acmag = 1
  alter itn acmag = 1
  alter itn acphase = 180
  ac dec 40 1k 2g
  let v1 = ({$injv}.y1p-{$injv}.y1n)/2
  let i1 = ({$injv}.vtn#branch-{$injv}.vtp#branch)/2
  let v2 = (y1p-y1n)/2
  let i2 = (vtn#branch-vtp#branch)/2
  let q = 2*(i1*v2-v1*i2)+v1+i2
  let tdb = db((1-q)/q)
  let tph = 180/pi*cph((1-q)/q)
  let gmax = vecmax(tdb)
  let glow = tdb[0]
  set wr_singlescale
  set wr_vecnames
  wrdata int1_loop_{$name}.dat tdb tph
  echo "loop_gain_{$name}_db = $&glow"
  echo "loop_gain_max_{$name}_db = $&gmax"

  * A loop gain below 0 dB at every frequency has no crossing to measure.
  * That is expected in reset, with the outputs shorted, and is a failure in
  * p1 or p2, where the margin is then reported as 0.
  if gmax > 0
    meas ac ugf when tdb=0 fall=1
    meas ac phase find tph when tdb=0 fall=1
    meas ac ugfl when tdb=0 fall=last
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
end

* summary
let pmmin = min(min($pm_p1, $pm_p2), $pm_reset)
echo "op_error_mv = $operr"
echo "pm_deg = $&pmmin"
.endc
.end
