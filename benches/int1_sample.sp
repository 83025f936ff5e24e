int1_sample first-integrator input sampling against the input level
* ==============================================================================
* int1_sample.sp       input held on Cs1 at the p1d fall, -0.6 to +0.6 FS
* ==============================================================================
* The DAC alternates every cycle and the input changes every cycle, so that
* the input times the previous DAC level steps through -0.6 to +0.6 FS. The
* network is symmetric, so a sample of u after -vref is the sample of -u after
* +vref with the opposite sign, and 13 cycles give both curves. y1 stays
* within 0.2 V.

.include ../ip/integrator1.spice

* ------------------------------------------------------------------------------
* Conditions
* ------------------------------------------------------------------------------
.param period  = 390.625n
.param release = {2*period + period/4 + 1n}
.param tstop   = {15*period}
.param vref    = 0.5
.csparam period  = {period}
.csparam release = {release}
.csparam vref    = {vref}

* input of cycle c from just after p1d of the cycle before has fallen
.param t3  = {2.75*period + 10n}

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
vrp  refp_src 0 {0.6 + vref/2}
vrn  refn_src 0 {0.6 - vref/2}
rrp  refp_src refp 50
rrn  refn_src refn 50
xwrp refp 0 cparasitic c=50f
xwrn refn 0 cparasitic c=50f

* ------------------------------------------------------------------------------
* Input levels through 10 kohm per side, 0.25 V a side for 1 FS
* ------------------------------------------------------------------------------
* cycle:  2    3    4    5    6    7    8    9   10   11   12   13   14
* FS:  -0.6 +0.5 -0.4 +0.3 -0.2 +0.1   0 -0.1 +0.2 -0.3 +0.4 -0.5 +0.6
vip  inp_src 0 pwl(0 0.45
+ {t3+0*period} 0.45 {t3+0*period+1n} 0.725 {t3+1*period} 0.725 {t3+1*period+1n} 0.5
+ {t3+2*period} 0.5 {t3+2*period+1n} 0.675 {t3+3*period} 0.675 {t3+3*period+1n} 0.55
+ {t3+4*period} 0.55 {t3+4*period+1n} 0.625 {t3+5*period} 0.625 {t3+5*period+1n} 0.6
+ {t3+6*period} 0.6 {t3+6*period+1n} 0.575 {t3+7*period} 0.575 {t3+7*period+1n} 0.65
+ {t3+8*period} 0.65 {t3+8*period+1n} 0.525 {t3+9*period} 0.525 {t3+9*period+1n} 0.7
+ {t3+10*period} 0.7 {t3+10*period+1n} 0.475 {t3+11*period} 0.475 {t3+11*period+1n} 0.75)
vin  inn_src 0 pwl(0 0.75
+ {t3+0*period} 0.75 {t3+0*period+1n} 0.475 {t3+1*period} 0.475 {t3+1*period+1n} 0.7
+ {t3+2*period} 0.7 {t3+2*period+1n} 0.525 {t3+3*period} 0.525 {t3+3*period+1n} 0.65
+ {t3+4*period} 0.65 {t3+4*period+1n} 0.575 {t3+5*period} 0.575 {t3+5*period+1n} 0.6
+ {t3+6*period} 0.6 {t3+6*period+1n} 0.625 {t3+7*period} 0.625 {t3+7*period+1n} 0.55
+ {t3+8*period} 0.55 {t3+8*period+1n} 0.675 {t3+9*period} 0.675 {t3+9*period+1n} 0.5
+ {t3+10*period} 0.5 {t3+10*period+1n} 0.725 {t3+11*period} 0.725 {t3+11*period+1n} 0.45)
rip  inp_src vinp 10k
rin  inn_src vinn 10k
* pad and source capacitance of the inputs
xcip vinp 0 cparasitic c=1p
xcin vinn 0 cparasitic c=1p

* ------------------------------------------------------------------------------
* Clock, reset and phases
* ------------------------------------------------------------------------------
vck  ck_src 0 pulse(0 {vdd} {period/4} 1n 1n {period/2 - 1n} {period})
rck  ck_src clk 100
xclk clk p1 p1b p1d p1db p2 p2b p2d p2db vdd 0 clkgen
vrs  rs_src 0 pwl(0 {vdd} {release} {vdd} {release+1n} 0)
rrs  rs_src int_rst 1k
xrsi int_rst_b int_rst vdd 0 sg13g2_inv_1

* ------------------------------------------------------------------------------
* Decision toggled every cycle shortly after p1 rises, DAC selects as sd_ctrl
* ------------------------------------------------------------------------------
vq   q_src 0 pulse(0 {vdd} {period/4 + 3n} 1n 1n {period - 1n} {2*period})
rq   q_src q 1k
xdh  dac_hi q p2d vdd 0 sg13g2_and2_1
xdhb dac_hi_b dac_hi vdd 0 sg13g2_inv_1
xdl  dac_lo q p2d vdd 0 sg13g2_nor2b_1
xdlb dac_lo_b dac_lo vdd 0 sg13g2_inv_1
xwdh  dac_hi   0 cparasitic c=20f
xwdhb dac_hi_b 0 cparasitic c=20f
xwdl  dac_lo   0 cparasitic c=20f
xwdlb dac_lo_b 0 cparasitic c=20f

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
* The operating point fails without KLU at slow_cold. Tighter tolerances
* (vntol 1e-9, chgtol 1e-17) moved the held errors by at most 0.1 mV, nearly a
* straight line, and took twice as long.
.options reltol=1e-4 method=gear klu
.tran 0.1n {tstop} 0 5n
.save v(p1) v(p2) v(xdut.xnet.gn) v(xdut.xnet.gp) v(inp_src) v(inn_src) v(y1p) v(y1n) v(xdut.xnet.botp) v(xdut.xnet.botn) v(xdut.xnet.topp) v(xdut.xnet.topn)

.control
run
set wr_singlescale
set wr_vecnames
wrdata int1_sample.dat v(p1) v(p2) v(xdut.xnet.gn) v(xdut.xnet.gp) v(inp_src) v(inn_src) v(y1p) v(y1n) v(xdut.xnet.botp) v(xdut.xnet.botn) v(xdut.xnet.topp) v(xdut.xnet.topn)
echo "period_s $&period" > int1_sample.info
echo "release_s $&release" >> int1_sample.info
echo "vref_v $&vref" >> int1_sample.info
.endc
