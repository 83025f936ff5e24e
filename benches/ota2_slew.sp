ota2_slew: OTA2 differential slew rate with the integrator load
* ==============================================================================
* ota2_slew.sp         OTA2 slew rate, inverting 1:1 step of +-0.4 V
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

* The CMFB node takes the DC equivalent of the switched loop, as in ota2_op,
* here through 1 Gohm, which holds it through the 400 ns step. A 1e15 H choke
* stalled the transient at its first step.
ecm    cmdc  0     vol='v(xota.vbnref) + 0.5*(v(outp)+v(outn)) - v(vcmo)'
rcm    cmdc  xota.vcmfb 1g

* ------------------------------------------------------------------------------
* Step
* ------------------------------------------------------------------------------
* Resistive 1:1 feedback whose feet step by 0.4 V, so the output difference
* swings from +0.4 V to -0.4 V. Equal capacitors across the divider make the
* input step at once and fully steer the pair. They are several times the
* pair's gate capacitance and add about 0.25 pF to each output. Slew is taken over 20% to 80%
* of the transition.
vfp    fp    0     pulse(-0.2 0.2 100n 1n 1n 1u 2u)
vfn    fn    0     pulse(0.2 -0.2 100n 1n 1n 1u 2u)
rfp    outp  inn   1meg
rgp    inn   fp    1meg
rfn    outn  inp   1meg
rgn    inp   fn    1meg
cfp    outp  inn   0.5p
cgp    inn   fp    0.5p
cfn    outn  inp   0.5p
cgn    inp   fn    0.5p

.control
set noaskquit
save outp outn
tran 0.1n 400n
let y = v(outp)-v(outn)
meas tran tfall1 when y=0.24 fall=1
meas tran tfall2 when y=-0.24 fall=1
let slew_vus = 0.48/(tfall2-tfall1)/1e6
print slew_vus
.endc
.end
