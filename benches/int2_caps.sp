int2_caps: second-integrator capacitors at 100 kHz
* ==============================================================================
* int2_caps.sp         second-integrator capacitors and their ratios
* ==============================================================================

.include ../ip/integrator2.spice

.csparam vddc = {vdd}

* ------------------------------------------------------------------------------
* Supplies and levels
* ------------------------------------------------------------------------------

vdd   vdd   0     {vdd}
vrp   refp  0     dc 0.85 ac 0
vrn   refn  0     dc 0.35 ac 0

* Every node that a capacitor reaches is held by a source at its operating
* level, so each capacitance is read as the AC current of one summing-node
* source. The levels are set to vcmo and vcmi in the control section.
vip   inp   0     dc 0.6 ac 0
vin   inn   0     dc 0.6 ac 0
vop   outp  0     dc 0.6 ac 0
von   outn  0     dc 0.6 ac 0
vsp   sump  0     dc 0.3 ac 0
vsn   sumn  0     dc 0.3 ac 0

* switch controls, all open to start
vp1   p1    0     0
vp1b  p1b   0     {vdd}
vp1d  p1d   0     0
vp1db p1db  0     {vdd}
vp2   p2    0     0
vp2b  p2b   0     {vdd}
vp2d  p2d   0     0
vp2db p2db  0     {vdd}
vdh   dh    0     0
vdhb  dhb   0     {vdd}
vdl   dl    0     0
vdlb  dlb   0     {vdd}
vrs   rs    0     0
vrsb  rsb   0     {vdd}

xnet  inp inn refp refn outp outn sump sumn vcmi vcmo
+     p1 p1b p1d p1db p2 p2b p2d p2db dh dhb dl dlb rs rsb vdd 0 int2_net

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------
* After xnet, so that the capacitors' mismatch draws do not depend on it

iib   vdd   ibias 10u
rib   vdd   ibias 100meg
xcib  ibias 0     cparasitic c=1p
xbias ibias vcmo  vcmi  ib1   ib2   vdd   0     bias

* ib1 and ib2 into the OTA bias diodes
xmb1  ib1   ib1   vdd   vdd   sg13_lv_pmos w=25u l=0.5u ng=5
xmb2  ib2   ib2   vdd   vdd   sg13_lv_pmos w=40u l=1u ng=8

* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------
* Ci2: outputs driven, switches open. Cs2: input switch (p1d) and transfer
* switch (p2) closed, input driven. Cd2: the DAC switch (dac_hi) and the
* transfer switch closed, refp driven for the p side and refn for the n side.
* The OTA drives outp from sumn, so the p-side capacitors land on sumn.

.control
set noaskquit
let w = 2*pi*1e5

* operating levels
op
let sum_level = v(vcmi)
let out_level = v(vcmo)
alter vsp dc = $&sum_level
alter vsn dc = $&sum_level
alter vop dc = $&out_level
alter von dc = $&out_level
alter vip dc = $&out_level
alter vin dc = $&out_level

alter vop acmag = 1
ac lin 1 1e5 1e5
let ci2p = abs(imag(i(vsn)))/w
set ci2p = $&ci2p
alter vop acmag = 0
alter von acmag = 1
ac lin 1 1e5 1e5
let ci2n = abs(imag(i(vsp)))/w
set ci2n = $&ci2n
alter von acmag = 0

alter vp1d  dc = $&vddc
alter vp1db dc = 0
alter vp2   dc = $&vddc
alter vp2b  dc = 0
alter vip acmag = 1
ac lin 1 1e5 1e5
let cs2p = abs(imag(i(vsn)))/w
set cs2p = $&cs2p
alter vip acmag = 0
alter vin acmag = 1
ac lin 1 1e5 1e5
let cs2n = abs(imag(i(vsp)))/w
set cs2n = $&cs2n
alter vin acmag = 0

alter vp1d  dc = 0
alter vp1db dc = $&vddc
alter vdh   dc = $&vddc
alter vdhb  dc = 0
alter vrp acmag = 1
ac lin 1 1e5 1e5
let cd2p = abs(imag(i(vsn)))/w
set cd2p = $&cd2p
alter vrp acmag = 0
alter vrn acmag = 1
ac lin 1 1e5 1e5
let cd2n = abs(imag(i(vsp)))/w
set cd2n = $&cd2n

* each ac run opens a plot of its own, so the values travel as variables
let ci2p_pf = 1e12*$ci2p
let ci2n_pf = 1e12*$ci2n
let cs2p_pf = 1e12*$cs2p
let cs2n_pf = 1e12*$cs2n
let cd2p_pf = 1e12*$cd2p
let cd2n_pf = 1e12*$cd2n
let a2 = ($cs2p + $cs2n)/($ci2p + $ci2n)
let b2 = ($cd2p + $cd2n)/($ci2p + $ci2n)
print ci2p_pf ci2n_pf cs2p_pf cs2n_pf cd2p_pf cd2n_pf a2 b2
.endc
.end
