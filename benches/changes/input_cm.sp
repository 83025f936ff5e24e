change_input_cm: OTA1 input common mode near 0.3 V against vdd/2
* ==============================================================================
* input_cm.sp         OTA1 first-stage headroom against input common mode
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------

vdd   vdd   0     {vdd}
vcmo0 vcmo0 0     {vdd/2}
rcmo  vcmo0 vcmo  2k
xccmo vcmo  0     cap_cmim w=60u l=60u

* bias pin sink, cascode mirror output impedance
ib1   ib1   0     10u
rib1  ib1   0     20meg

* ------------------------------------------------------------------------------
* DC feedback with a set input common mode
* ------------------------------------------------------------------------------
* Each output feeds the opposite input through a 1:2 divider whose feet sit
* at vfoot, so the input common mode is (vcmo + vfoot)/2.

vfoot foot  0     dc 0
rfp   op    inn   1meg
rgp   inn   foot  1meg
rfn   on    inp   1meg
rgn   inp   foot  1meg

* charge-transfer load
xcip  op    lp    cap_cmim w=73u l=73u
xcsp  lp    0     cap_cmim w=36.5u l=36.5u
xcin  on    ln    cap_cmim w=73u l=73u
xcsn  ln    0     cap_cmim w=36.5u l=36.5u
rlp   lp    0     1T
rln   ln    0     1T

* OTA1 from its sub-blocks, so the tail and pair can be probed
xamp  inp   inn   op    on    vcmo  ib1   vc1   x1p   x1n   vrep  vavg  vavg  vdd 0 ota1_amp
xcmfb x1p   x1n   vrep  vc1   ib1   vdd   0     ota1_cmfb1

.control
set noaskquit
op
let vh = v(vdd)
let vo = v(vcmo)
set vh = "$&vh"
set vo = "$&vo"

* ------------------------------------------------------------------------------
* Product level and mid-supply
* ------------------------------------------------------------------------------

* states: 1 is 0.3 V, 2 is vdd/2
foreach state 1 2
  if $state = 1
    set name = low
    let target = 0.3
  else
    set name = half
    let target = $vh/2
  end
  let foot = 2*target - $vo
  alter vfoot dc = $&foot
  op
  let incm = (v(inp)+v(inn))/2
  let tail = @n.xamp.xmt.nsg13_lv_pmos[vds]-@n.xamp.xmt.nsg13_lv_pmos[vdss]
  let pair = @n.xamp.xm1.nsg13_lv_pmos[vds]-@n.xamp.xm1.nsg13_lv_pmos[vdss]
  let load = @n.xamp.xm3.nsg13_lv_nmos[vds]-@n.xamp.xm3.nsg13_lv_nmos[vdss]
  let tailmv = 1e3*tail
  let itail = 1e6*@n.xamp.xmt.nsg13_lv_pmos[ids]
  let gm = 1e6*@n.xamp.xm1.nsg13_lv_pmos[gm]
  echo "input cm $&incm V: tail $&tail V, pair $&pair V, load $&load V above saturation"
  echo "cm_{$name}_v = $&incm"
  echo "tail_margin_{$name}_mv = $&tailmv"
  echo "tail_{$name}_ua = $&itail"
  echo "pair_gm_{$name}_us = $&gm"
end

* ------------------------------------------------------------------------------
* Highest input common mode with the tail and pair saturated
* ------------------------------------------------------------------------------
* The input common mode is raised in 61 steps of 10 mV from 0.2 V, and the
* last level at which the tail and the pair both keep 50 mV is recorded.

set top = 0
let level = 0.2
set level = "$&level"
repeat 61
  let foot = 2*$level - $vo
  alter vfoot dc = $&foot
  op
  let low = min(@n.xamp.xmt.nsg13_lv_pmos[vds]-@n.xamp.xmt.nsg13_lv_pmos[vdss], @n.xamp.xm1.nsg13_lv_pmos[vds]-@n.xamp.xm1.nsg13_lv_pmos[vdss])
  if low >= 0.05
    let incm = (v(inp)+v(inn))/2
    set top = "$&incm"
  end
  let next = $level + 0.01
  set level = "$&next"
end
echo "cm_max_v = $top"
.endc
.end
