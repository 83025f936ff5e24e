int1_step first integrator settling to a full-scale step
* ==============================================================================
* int1_step.sp         first integrator, full-scale step, p2 held 1 us
* ==============================================================================
* A full-scale input (+0.5 V) is sampled against the opposite reference, so y1
* moves by 0.25 V. The clock then stays low for 1.2 us, which holds p2, and the
* final value is taken from the same step.

.include ../ip/integrator1.spice

* ------------------------------------------------------------------------------
* Conditions
* ------------------------------------------------------------------------------
.param period = 390.625n
.param start  = 10n
.param hold   = 1.2u
.param t2     = {2*period + start}
.param tstop  = {t2 + period/2 + hold + 20n}
.csparam period = {period}

* ------------------------------------------------------------------------------
* Supply, bias and references
* ------------------------------------------------------------------------------
vsup vdd 0 {vdd}
iib  vdd ibias 10u
rib  vdd ibias 100meg
* pad and source capacitance of the bias input
xcib ibias 0 cparasitic c=1p
xbias ibias vcmo vcmi ib1 ib2 vdd 0 bias
* second OTA's bias pin, terminated as that OTA would
xmb2 ib2 ib2 vdd vdd sg13_lv_pmos w=4u l=1u
vrp  refp_src 0 0.85
vrn  refn_src 0 0.35
rrp  refp_src refp 50
rrn  refn_src refn 50

* ------------------------------------------------------------------------------
* Full-scale input through 10 kohm per side
* ------------------------------------------------------------------------------
vip  inp_src 0 0.85
vin  inn_src 0 0.35
rip  inp_src vinp 10k
rin  inn_src vinn 10k

* ------------------------------------------------------------------------------
* Clock with one stretched low phase, and phases
* ------------------------------------------------------------------------------
vck  ck_src 0 pwl(0 0 {start} 0 {start+1n} {vdd} {start+period/2} {vdd} {start+period/2+1n} 0
+ {start+period} 0 {start+period+1n} {vdd} {start+1.5*period} {vdd} {start+1.5*period+1n} 0
+ {t2} 0 {t2+1n} {vdd} {t2+period/2} {vdd} {t2+period/2+1n} 0)
rck  ck_src clk 100
xclk clk p1 p1b p1d p1db p2 p2b p2d p2db vdd 0 clkgen

* ------------------------------------------------------------------------------
* Decision held low, so every p2d selects the opposite reference
* ------------------------------------------------------------------------------
xdl1 p2dn p2d vdd 0 sg13g2_inv_1
xdl2 dac_lo p2dn vdd 0 sg13g2_inv_1
xdl3 dac_lo_b dac_lo vdd 0 sg13g2_inv_1
vdh  dac_hi 0 0
vdhb dac_hi_b 0 {vdd}

* ------------------------------------------------------------------------------
* Reset released on the p1 edge of the third cycle
* ------------------------------------------------------------------------------
vrs  rs_src 0 pwl(0 {vdd} {t2+1n} {vdd} {t2+2n} 0)
rrs  rs_src int_rst 1k
xrsi int_rst_b int_rst vdd 0 sg13g2_inv_1

* ------------------------------------------------------------------------------
* Device under test and the sampling network of the next stage
* ------------------------------------------------------------------------------
xdut vinp vinn refp refn y1p y1n vcmi vcmo ib1
+ p1 p1b p1d p1db p2 p2b dac_hi dac_hi_b dac_lo dac_lo_b int_rst int_rst_b vdd 0
+ integrator1
xs2p y1p  b2p p1d p1db vdd 0 tgate wn=1u wp=2u l=0.13u
xs2n y1n  b2n p1d p1db vdd 0 tgate wn=1u wp=2u l=0.13u
xc2p t2p  b2p cap_cmim w=18.25u l=18.25u
xc2n t2n  b2n cap_cmim w=18.25u l=18.25u
xr2p t2p  vcmi p1 p1b vdd 0 tgate wn=1u wp=0.5u l=0.13u
xr2n t2n  vcmi p1 p1b vdd 0 tgate wn=1u wp=0.5u l=0.13u
xst2p t2p vcmi p2 p2b vdd 0 tgate wn=1u wp=0.5u l=0.13u
xst2n t2n vcmi p2 p2b vdd 0 tgate wn=1u wp=0.5u l=0.13u

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
* 0.1% of 0.25 V is finer than the default tolerances, so they are tightened.
* With the booster of the input switches the operating point at slow_cold
* is found only with KLU.
.options reltol=1e-5 vntol=1e-9 chgtol=1e-17 method=gear klu
.tran 0.1n {tstop} 0 0.1n
.save v(p2) v(y1p) v(y1n) v(xdut.sump) v(xdut.sumn) v(vcmi)

.control
run
set wr_singlescale
set wr_vecnames
wrdata int1_step.dat v(p2) v(y1p) v(y1n) v(xdut.sump) v(xdut.sumn) v(vcmi)
echo "period_s $&period" > int1_step.info
.endc
