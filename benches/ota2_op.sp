ota2_op: OTA2 operating point in a DC feedback loop, gain and supply current
* ==============================================================================
* ota2_op.sp          OTA2 saturation margins, DC gain and supply
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------
vsup   vdd   0     {vdd}
vsupo  vddo  0     {vdd}
iref   vdd   ibias 10u
xbias  ibias vcmo vcmi ib1 ib2 vdd 0 bias
xld1   ib1   ib1   vdd   vdd  sg13_lv_pmos w=20u l=0.5u ng=4  $ OTA1 diode stand-in

* phases held in p2
vp1    p1    0     0
vp1b   p1b   0     {vdd}
vp2    p2    0     {vdd}
vp2b   p2b   0     0

* ------------------------------------------------------------------------------
* OTA2 with the integrator load
* ------------------------------------------------------------------------------
xota   inp inn outp outn vcmo ib2 p1 p1b p2 p2b vddo 0 ota2
xcip   outp  0     cap_cmim w=25.8u l=25.8u
xcin   outn  0     cap_cmim w=25.8u l=25.8u
ccmpp  outp  0     20f
ccmpn  outn  0     20f

* ------------------------------------------------------------------------------
* DC feedback and AC input
* ------------------------------------------------------------------------------
* Unity differential feedback at DC sets the closed-loop operating point,
* and the 1e15 H low-pass opens it above 1e-15 Hz for the gain. The CMFB node
* is held by the DC equivalent of the switched loop (vbnref + output common
* mode - vcmo) through 1e15 H, in place of a settling transient.
efb    fbs   0     vol='v(outp) - v(outn)'
lfb    fbs   fbd   1e15
rfb    fbd   0     1
einp   inpi  0     vol='v(vcmi) - 0.5*v(fbd)'
einn   inni  0     vol='v(vcmi) + 0.5*v(fbd)'
vacp   inp   inpi  dc 0 ac 0.5
vacn   inn   inni  dc 0 ac 0.5 180
ecm    cmdc  0     vol='v(xota.vbnref) + 0.5*(v(outp)+v(outn)) - v(vcmo)'
lcm    cmdc  xota.vcmfb 1e15

.control
op
let margins = vector(18)
let margins[0] = abs(@n.xota.xcore.xmpd.nsg13_lv_pmos[vds]) - @n.xota.xcore.xmpd.nsg13_lv_pmos[vdss]
let margins[1] = abs(@n.xota.xcore.xmpt.nsg13_lv_pmos[vds]) - @n.xota.xcore.xmpt.nsg13_lv_pmos[vdss]
let margins[2] = abs(@n.xota.xcore.xmpb1.nsg13_lv_pmos[vds]) - @n.xota.xcore.xmpb1.nsg13_lv_pmos[vdss]
let margins[3] = abs(@n.xota.xcore.xmpb2.nsg13_lv_pmos[vds]) - @n.xota.xcore.xmpb2.nsg13_lv_pmos[vdss]
let margins[4] = abs(@n.xota.xcore.xmnr.nsg13_lv_nmos[vds]) - @n.xota.xcore.xmnr.nsg13_lv_nmos[vdss]
let margins[5] = abs(@n.xota.xcore.xmnb.nsg13_lv_nmos[vds]) - @n.xota.xcore.xmnb.nsg13_lv_nmos[vdss]
let margins[6] = abs(@n.xota.xcore.xmncb.nsg13_lv_nmos[vds]) - @n.xota.xcore.xmncb.nsg13_lv_nmos[vdss]
let margins[7] = abs(@n.xota.xcore.xmpcb.nsg13_lv_pmos[vds]) - @n.xota.xcore.xmpcb.nsg13_lv_pmos[vdss]
let margins[8] = abs(@n.xota.xcore.xmp1.nsg13_lv_pmos[vds]) - @n.xota.xcore.xmp1.nsg13_lv_pmos[vdss]
let margins[9] = abs(@n.xota.xcore.xmp2.nsg13_lv_pmos[vds]) - @n.xota.xcore.xmp2.nsg13_lv_pmos[vdss]
let margins[10] = abs(@n.xota.xcore.xmns1.nsg13_lv_nmos[vds]) - @n.xota.xcore.xmns1.nsg13_lv_nmos[vdss]
let margins[11] = abs(@n.xota.xcore.xmns2.nsg13_lv_nmos[vds]) - @n.xota.xcore.xmns2.nsg13_lv_nmos[vdss]
let margins[12] = abs(@n.xota.xcore.xmnc1.nsg13_lv_nmos[vds]) - @n.xota.xcore.xmnc1.nsg13_lv_nmos[vdss]
let margins[13] = abs(@n.xota.xcore.xmnc2.nsg13_lv_nmos[vds]) - @n.xota.xcore.xmnc2.nsg13_lv_nmos[vdss]
let margins[14] = abs(@n.xota.xcore.xmpc1.nsg13_lv_pmos[vds]) - @n.xota.xcore.xmpc1.nsg13_lv_pmos[vdss]
let margins[15] = abs(@n.xota.xcore.xmpc2.nsg13_lv_pmos[vds]) - @n.xota.xcore.xmpc2.nsg13_lv_pmos[vdss]
let margins[16] = abs(@n.xota.xcore.xmps1.nsg13_lv_pmos[vds]) - @n.xota.xcore.xmps1.nsg13_lv_pmos[vdss]
let margins[17] = abs(@n.xota.xcore.xmps2.nsg13_lv_pmos[vds]) - @n.xota.xcore.xmps2.nsg13_lv_pmos[vdss]
let sat_margin_mv = 1e3*vecmin(margins)
let supply_ua = -1e6*i(vsupo)
let out_cm_mv = 1e3*(0.5*(v(outp)+v(outn)) - v(vcmo))
let out_diff_mv = 1e3*(v(outp) - v(outn))
set sat = "$&sat_margin_mv"
set sup = "$&supply_ua"
set ocm = "$&out_cm_mv"
set odf = "$&out_diff_mv"
ac dec 10 10 10g
let ad = db(v(outp) - v(outn))
meas ac gain_db find ad at=10
meas ac ugf when ad=0 fall=1
let ugf_mhz = ugf/1e6
let sat_margin_mv = $sat
let supply_ua = $sup
let out_cm_mv = $ocm
let out_diff_mv = $odf
print sat_margin_mv
print supply_ua
print out_cm_mv out_diff_mv
print ugf_mhz
.endc
.end
