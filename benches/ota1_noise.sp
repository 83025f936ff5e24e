ota1_noise: OTA1 input-referred noise
* ==============================================================================
* ota1_noise.sp          OTA1 input noise density and resistor check
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------
* The bias block's own noise reaches OTA1 through vcmo and ib1 and is kept.

vdd   vdd   0     {vdd}

* bench current with its source resistance and pad
iib   vdd   ibias 10u
rib   vdd   ibias 100meg
xcib  ibias 0     cparasitic c=1p
xbias ibias vcmo  vcmi  ib1   ib2   vdd   0     bias

* ib2 into OTA2's bias diode
xmb2  ib2   ib2   vdd   vdd   sg13_lv_pmos w=40u l=1u ng=8

* ------------------------------------------------------------------------------
* DC feedback, AC open loop
* ------------------------------------------------------------------------------
* A 1:2 divider from each output to the opposite input closes the loop at DC
* and puts the input common mode at vcmo/2 (0.27 to 0.33 V over the corners,
* against 0.28 to 0.31 V of vcmi).
* The 1 GH chokes open the loop above 1 Hz and keep the divider's noise
* out. The 1 F couplers bring in the test signal, referred to vacp.

lfp   op    fbp   1G
lfn   on    fbn   1G
rfp   fbp   inn   1meg
rgp   inn   0     1meg
rfn   fbn   inp   1meg
rgn   inp   0     1meg
vacp  acp   0     dc 0 ac 1
vacn  acn   0     dc 0 ac 0
cacp  acp   inp   1
cacn  acn   inn   1

* charge-transfer load, Ci1 in series with Cs1 and the switch
xcip  op    lp    cap_cmim w=73u l=73u
xcsp  lp    0     cap_cmim w=36.5u l=36.5u
xcin  on    ln    cap_cmim w=73u l=73u
xcsn  ln    0     cap_cmim w=36.5u l=36.5u
rlp   lp    0     1T
rln   ln    0     1T
xwop  op    0     cparasitic c=20f
xwon  on    0     cparasitic c=20f

xdut  inp   inn   op   on   vcmo ib1 vdd 0 ota1

* ------------------------------------------------------------------------------
* Resistor noise check
* ------------------------------------------------------------------------------
* A lone rppd and an ideal resistor of the same value, each fed by a noiseless
* current source and read through a 1 fF probe.

ichk  0     nchk  1u
xrchk nchk  0     0     rppd w=0.5u l=50u
vchk  chk0  0     dc 0 ac 1
cchk  chk0  nchk  1f
iref  0     nref  1u
rref  nref  0     100k
vref  ref0  0     dc 0 ac 1
cref  ref0  nref  1f

.control
set noaskquit
op
let rval = v(nchk)/1u
set rval = $&rval
alter rref = $rval
echo "rppd value: $rval ohm"

* thermal plateau: S(f) = a + b/f fitted at 250 kHz and 1 MHz removes the
* flicker that still shows at 1 MHz
noise v(op,on) vacp lin 1 1e6 1e6
let s2 = inoise_spectrum^2
set s2 = $&s2
let en1m = 1e9*inoise_spectrum
set en1m = $&en1m
noise v(op,on) vacp lin 1 250e3 250e3
let s1 = inoise_spectrum^2
let flick = (s1 - $s2)/(1/250e3-1/1e6)
let env = 1e9*sqrt($s2 - flick/1e6)
set env = $&env
noise v(op,on) vacp lin 1 1e3 1e3
let en1kv = 1e9*inoise_spectrum
set en1kv = $&en1kv

* flicker spot densities, 39 Hz to 10 kHz
noise v(op,on) vacp lin 1 39 39
let en39 = 1e9*inoise_spectrum
set en39 = $&en39
noise v(op,on) vacp lin 1 100 100
let en100 = 1e9*inoise_spectrum
set en100 = $&en100
noise v(op,on) vacp lin 1 10e3 10e3
let en10k = 1e9*inoise_spectrum
set en10k = $&en10k

* whole spectrum, 10 Hz to 10 MHz, for the modulator model
noise v(op,on) vacp dec 10 10 10e6
setplot previous
set wr_singlescale
set wr_vecnames
wrdata ota1_noise_spectrum.dat inoise_spectrum

noise v(nchk) vchk lin 1 1e6 1e6
let rppdn = onoise_spectrum
set rppdn = $&rppdn
noise v(nref) vref lin 1 1e6 1e6
let ratio = $rppdn/onoise_spectrum
echo "rppd_noise_ratio = $&ratio"
echo "en_1mhz_nv = $en1m"
echo "en_39hz_nv = $en39"
echo "en_100hz_nv = $en100"
echo "en_1khz_nv = $en1kv"
echo "en_10khz_nv = $en10k"
echo "en_nv = $env"
.endc
.end
