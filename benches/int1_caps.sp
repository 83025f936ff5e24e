int1_caps: first-integrator capacitors and top-plate parasitic at 100 kHz
* ==============================================================================
* int1_caps.sp         first-integrator capacitors, top-plate parasitic
* ==============================================================================

.include ../ip/integrator1.spice

.csparam vddc = {vdd}

* ------------------------------------------------------------------------------
* Supplies and levels
* ------------------------------------------------------------------------------

vdd   vdd   0     {vdd}
vrp   refp  0     dc 0.85 ac 0
vrn   refn  0     dc 0.35 ac 0

* Every node that a capacitor reaches is held by a source at its operating
* level, so each capacitance is read as the AC current of one source. The
* outputs and summing nodes are set to vcmo and vcmi in the control section.
* vcmi itself comes from the bias block and meets the network only through
* open switches, which its 10 pF reservoir holds at 100 kHz.
vip   vinp  0     0.6
vin   vinn  0     0.6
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
vdh   dh    0     0
vdhb  dhb   0     {vdd}
vdl   dl    0     0
vdlb  dlb   0     {vdd}
vrs   rs    0     0
vrsb  rsb   0     {vdd}

xnet  vinp vinn refp refn outp outn sump sumn vcmi
+     p1 p1b p1d p1db p2 p2b dh dhb dl dlb rs rsb vdd 0 int1_net

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------
* The bias block comes after xnet, because mismatch is drawn in netlist order
* and the capacitors' draws should not depend on the blocks around them.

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
* Ci1: outputs driven, switches open. Cs1: DAC switches and transfer switch
* closed, references driven. The input switch gates are boosted only in a
* transient, so Cs1 is reached from the DAC side. Top-plate parasitic: the
* same path with the reference, the output and the summing node driven
* together, so that neither Cs1 nor Ci1 carries current, less the summing
* node's own share with the transfer switch open.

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

alter vop acmag = 1
ac lin 1 1e5 1e5
let ci1p = abs(imag(i(vsn)))/w
set ci1p = $&ci1p
alter vop acmag = 0
alter von acmag = 1
ac lin 1 1e5 1e5
let ci1n = abs(imag(i(vsp)))/w
set ci1n = $&ci1n
alter von acmag = 0

alter vdh   dc = $&vddc
alter vdhb  dc = 0
alter vp2   dc = $&vddc
alter vp2b  dc = 0
alter vrp acmag = 1
ac lin 1 1e5 1e5
let cs1p = abs(imag(i(vsn)))/w
set cs1p = $&cs1p
alter vrp acmag = 0
alter vrn acmag = 1
ac lin 1 1e5 1e5
let cs1n = abs(imag(i(vsp)))/w
set cs1n = $&cs1n
alter vrn acmag = 0

alter vrp acmag = 1
alter vop acmag = 1
alter vsn acmag = 1
ac lin 1 1e5 1e5
let c_on = abs(imag(i(vsn)))/w
set c_on = $&c_on
alter vp2   dc = 0
alter vp2b  dc = $&vddc
ac lin 1 1e5 1e5
let c_off = abs(imag(i(vsn)))/w
set c_off = $&c_off

let ci1p_pf = 1e12*$ci1p
let ci1n_pf = 1e12*$ci1n
let cs1p_pf = 1e12*$cs1p
let cs1n_pf = 1e12*$cs1n
let cp_top_ff = 1e15*($c_on - $c_off)
let c_sum_ff = 1e15*$c_off
print ci1p_pf ci1n_pf cs1p_pf cs1n_pf cp_top_ff c_sum_ff
.endc
.end
