bias_op: bias generator operating point, margins, references and power
* ==============================================================================
* bias_op.sp          bias operating point and saturation margins
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies and bench current
* ------------------------------------------------------------------------------
* The .op takes the dc value, and only the start-up transient sees the ramp.
vsupb  vddb  0     dc {vdd} pwl(0 0 1u {vdd})
vsupl  vddl  0     dc {vdd} pwl(0 0 1u {vdd})
iref   vddb  ibias 10u

xbias  ibias vcmo vcmi ib1 ib2 vddb 0 bias

* ------------------------------------------------------------------------------
* OTA-style pmos diode loads on the sink outputs
* ------------------------------------------------------------------------------
vm1    vddl  l1    0
xld1   ib1   ib1   l1    vddl sg13_lv_pmos w=40u l=1u ng=8
vm2    vddl  l2    0
xld2   ib2   ib2   l2    vddl sg13_lv_pmos w=40u l=1u ng=8

.control
op
let margins = vector(10)
let margins[0] = abs(@n.xbias.xmin.nsg13_lv_nmos[vds]) - @n.xbias.xmin.nsg13_lv_nmos[vdss]
let margins[1] = abs(@n.xbias.xmnp.nsg13_lv_nmos[vds]) - @n.xbias.xmnp.nsg13_lv_nmos[vdss]
let margins[2] = abs(@n.xbias.xmo1.nsg13_lv_nmos[vds]) - @n.xbias.xmo1.nsg13_lv_nmos[vdss]
let margins[3] = abs(@n.xbias.xmc1.nsg13_lv_nmos[vds]) - @n.xbias.xmc1.nsg13_lv_nmos[vdss]
let margins[4] = abs(@n.xbias.xmo2.nsg13_lv_nmos[vds]) - @n.xbias.xmo2.nsg13_lv_nmos[vdss]
let margins[5] = abs(@n.xbias.xmc2.nsg13_lv_nmos[vds]) - @n.xbias.xmc2.nsg13_lv_nmos[vdss]
let margins[6] = abs(@n.xbias.xmcb.nsg13_lv_nmos[vds]) - @n.xbias.xmcb.nsg13_lv_nmos[vdss]
let margins[7] = abs(@n.xbias.xmpd.nsg13_lv_pmos[vds]) - @n.xbias.xmpd.nsg13_lv_pmos[vdss]
let margins[8] = abs(@n.xbias.xmpc.nsg13_lv_pmos[vds]) - @n.xbias.xmpc.nsg13_lv_pmos[vdss]
let margins[9] = abs(@n.xbias.xmpv.nsg13_lv_pmos[vds]) - @n.xbias.xmpv.nsg13_lv_pmos[vdss]
let sat_margin_mv = 1e3*vecmin(margins)
let vcmi_v = v(vcmi)
let vcmo_v = v(vcmo)
let ib1_ua = 1e6*i(vm1)
let ib2_ua = 1e6*i(vm2)
let power_uw = -1e6*v(vddb)*i(vsupb)
set sat = "$&sat_margin_mv"
set vi = "$&vcmi_v"
set vo = "$&vcmo_v"
set i1 = "$&ib1_ua"
set i2 = "$&ib2_ua"
set pw = "$&power_uw"

* start-up from a supply ramp
* The block has no self-biased loop, so this only shows that the references
* and the sink current settle within 20 us.
tran 10n 20u 0 50n uic
meas tran start_vcmi_v find v(vcmi) at=20u
meas tran start_vcmo_v find v(vcmo) at=20u
meas tran st_ib2 find i(vm2) at=20u

let sat_margin_mv = $sat
let vcmi_v = $vi
let vcmo_v = $vo
let ib1_ua = $i1
let ib2_ua = $i2
let power_uw = $pw
let start_ib2_ua = 1e6*st_ib2
print sat_margin_mv
print vcmi_v vcmo_v
print ib1_ua ib2_ua
print power_uw
print start_vcmi_v start_vcmo_v start_ib2_ua
.endc
.end
