ota1_drawn_loop: OTA1 alone in the first-integrator feedback, p1 and p2
* ==============================================================================
* ota1_drawn_loop.sp   OTA1 loop margin with its feedback capacitors only
* ==============================================================================
* OTA1 is the one block in this deck. The integrator's capacitors are the kit
* MIM devices of the product, and its switches are 1 ohm resistors, so every
* capacitor loads the loop with nothing in series. That is the heaviest load
* the network can present and gives the lowest margin of the two phases.

* ------------------------------------------------------------------------------
* Supplies, common modes and bias
* ------------------------------------------------------------------------------

vdd   vdd   0     {vdd}
vcmi  vcmi  0     0.30
vcmo0 vcmo0 0     {vdd/2}
rcmo  vcmo0 vcmo  2k
xccmo vcmo  0     cap_cmim w=60u l=60u

* bias pin sink, cascode mirror output impedance
ib1   ib1   0     10u
rib1  ib1   0     20meg
cib1  ib1   0     50f

* ------------------------------------------------------------------------------
* OTA1, broken at its outputs
* ------------------------------------------------------------------------------

xdut  sump  sumn  op    on    vcmo  ib1   vdd   0     ota1

vtp   y1p   op    dc 0 ac 1
vtn   y1n   on    dc 0 ac 1 180
itp   0     op    dc 0 ac 0
itn   0     on    dc 0 ac 0

* ------------------------------------------------------------------------------
* Feedback network
* ------------------------------------------------------------------------------
* Ci1, four Cs1 units a side, from each output to the opposite summing node

xci1p sumn  y1p   cap_cmim w=36.5u l=36.5u
xci2p sumn  y1p   cap_cmim w=36.5u l=36.5u
xci3p sumn  y1p   cap_cmim w=36.5u l=36.5u
xci4p sumn  y1p   cap_cmim w=36.5u l=36.5u
xci1n sump  y1n   cap_cmim w=36.5u l=36.5u
xci2n sump  y1n   cap_cmim w=36.5u l=36.5u
xci3n sump  y1n   cap_cmim w=36.5u l=36.5u
xci4n sump  y1n   cap_cmim w=36.5u l=36.5u

* Cs1 on the summing nodes in p2, bottom plates on the references
xcsp  topp  botp  cap_cmim w=36.5u l=36.5u
xcsn  topn  botn  cap_cmim w=36.5u l=36.5u
rstp  topp  sumn  1
rstn  topn  sump  1
rbtp  botp  0     1
rbtn  botn  0     1

* Cs2 on the outputs in p1, right plates on vcmi
xcs2p s2lp  s2rp  cap_cmim w=18.26u l=18.26u
xcs2n s2ln  s2rn  cap_cmim w=18.26u l=18.26u
rs1p  y1p   s2lp  1
rs1n  y1n   s2ln  1
rs2p  s2rp  vcmi  1
rs2n  s2rn  vcmi  1

* top-level wire loads of the modulator
xwy1p y1p   0     cparasitic c=30f
xwy1n y1n   0     cparasitic c=30f

* ------------------------------------------------------------------------------
* Bench-only DC paths
* ------------------------------------------------------------------------------
* Summing nodes to vcmi through 1 TH, a corner near 0.05 Hz on Ci1.

lsump sump  vcmi  1T
lsumn sumn  vcmi  1T

.control
set noaskquit

* p2 connects Cs1 and leaves Cs2 open; p1 the other way round
foreach state 2 1
  if $state = 2
    set name = p2
    alter rstp = 1
    alter rstn = 1
    alter rs1p = 1e12
    alter rs1n = 1e12
  else
    set name = p1
    alter rstp = 1e12
    alter rstn = 1e12
    alter rs1p = 1
    alter rs1n = 1
  end

  op
  let err = 1e3*max(abs(v(sump)-v(vcmi)), abs(v(sumn)-v(vcmi)))
  echo "op_sum_error_{$name}_mv = $&err"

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
  let glow = tdb[0]
  echo "loop_gain_{$name}_db = $&glow"

  meas ac ugf when tdb=0 fall=1
  meas ac phase find tph when tdb=0 fall=1
  meas ac ugfl when tdb=0 fall=last
  meas ac phasel find tph when tdb=0 fall=last
  let pm = min(180+phase, 180+phasel)
  let ugfm = ugf/1e6
  set pm_{$name} = "$&pm"
  echo "pm_{$name}_deg = $&pm"
  echo "ugf_{$name}_mhz = $&ugfm"

  * restore the voltage injection for the next phase
  alter itp acmag = 0
  alter itn acmag = 0
  alter itn acphase = 0
end

let pmmin = min($pm_p1, $pm_p2)
echo "pm_deg = $&pmmin"
.endc
.end
