change_comp_step: first integrator settling with the reference design's 20 pF and 1 kohm compensation
* ==============================================================================
* compensation_step.sp  OTA1 compensation, full-scale step in the integrator
* ==============================================================================
* Two copies of the first-integrator settling testbench, each with its own
* bias block, clock generator and next-stage sampling network, share the
* stimuli. A full-scale input is sampled against the opposite reference, so
* y1 moves by 0.25 V, and the clock then holds p2 for 1.2 us.

.include ../../ip/integrator1.spice

* ------------------------------------------------------------------------------
* OTA1 amplifier with a chosen Miller network
* ------------------------------------------------------------------------------
* ota1_amp with the side of Cc and the length of Rz as parameters. The
* reference copy takes Cc = 20 pF (115.5 um square) and Rz = 1 kohm (1.7 um
* of 0.5 um rppd). OTA1 has 7.35 pF and 3.0 kohm.

.subckt ota1_amp_comp inp inn outp outn vcmo ib1 vc1 x1p x1n vrep vavg vsen vdd vss
+ params: cc=70u rzl=5.6u

* bias
xmb0  ib1   ib1   vdd   vdd   sg13_lv_pmos w=25u  l=0.5u ng=5
xmbr  vrep  ib1   vdd   vdd   sg13_lv_pmos w=12.5u l=0.5u ng=2
xmrep vrep  vrep  vss   vss   sg13_lv_nmos w=1.5u l=1.5u ng=1
xmbn0 vbn   ib1   vdd   vdd   sg13_lv_pmos w=12.5u l=0.5u ng=2
xmbn  vbn   vbn   vss   vss   sg13_lv_nmos w=2.5u l=0.5u ng=1

* input pair and tail
xmt   tail  ib1   vdd   vdd   sg13_lv_pmos w=260u l=0.5u ng=52
xm1   x1p   inp   tail  vdd   sg13_lv_pmos w=208u l=1.45u ng=16
xm2   x1n   inn   tail  vdd   sg13_lv_pmos w=208u l=1.45u ng=16

* first-stage loads
xm3   x1p   vc1   vss   vss   sg13_lv_nmos w=69u  l=6u   ng=6
xm4   x1n   vc1   vss   vss   sg13_lv_nmos w=69u  l=6u   ng=6

* class-AB output, outp side
xmnop outp  x1p   vss   vss   sg13_lv_nmos w=9u   l=1.5u ng=3
xmnmp gpp   x1n   vss   vss   sg13_lv_nmos w=2.625u l=1.5u ng=1
xmpdp gpp   gpp   vdd   vdd   sg13_lv_pmos w=8u   l=0.5u ng=2
xmpop outp  gpp   vdd   vdd   sg13_lv_pmos w=16u  l=0.5u ng=4

* class-AB output, outn side
xmnon outn  x1n   vss   vss   sg13_lv_nmos w=9u   l=1.5u ng=3
xmnmn gpn   x1p   vss   vss   sg13_lv_nmos w=2.625u l=1.5u ng=1
xmpdn gpn   gpn   vdd   vdd   sg13_lv_pmos w=8u   l=0.5u ng=2
xmpon outn  gpn   vdd   vdd   sg13_lv_pmos w=16u  l=0.5u ng=4

* Miller compensation
xrzp  x1p   czp   vss   rppd w=0.5u l={rzl}
xccp  czp   outp        cap_cmim w={cc} l={cc}
xrzn  x1n   czn   vss   rppd w=0.5u l={rzl}
xccn  czn   outn        cap_cmim w={cc} l={cc}

* output common-mode sense
xrap  outp  vavg  vss   rppd w=0.5u l=76u  b=19
xran  outn  vavg  vss   rppd w=0.5u l=76u  b=19
xcap  outp  vavg        cap_cmim w=10u l=10u
xcan  outn  vavg        cap_cmim w=10u l=10u

* output CMFB pairs, one into each mirror diode
xmt2p t2p   vbn   vss   vss   sg13_lv_nmos w=5u   l=0.5u ng=1
xmcap gdum  vsen  t2p   vss   sg13_lv_nmos w=50u  l=1u   ng=4
xmcbp gpp   vcmo  t2p   vss   sg13_lv_nmos w=50u  l=1u   ng=4
xmt2n t2n   vbn   vss   vss   sg13_lv_nmos w=5u   l=0.5u ng=1
xmcan gdum  vsen  t2n   vss   sg13_lv_nmos w=50u  l=1u   ng=4
xmcbn gpn   vcmo  t2n   vss   sg13_lv_nmos w=50u  l=1u   ng=4

* dummy diode for the sense halves, so both drains of a pair sit at one voltage
xmpdd gdum  gdum  vdd   vdd   sg13_lv_pmos w=8u   l=0.5u ng=2
.ends ota1_amp_comp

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
* Shared stimuli
* ------------------------------------------------------------------------------
vsup vdd 0 {vdd}
vrp  refp_src 0 0.85
vrn  refn_src 0 0.35
vip  inp_src 0 0.85
vin  inn_src 0 0.35

* clock with one stretched low phase
vck  ck_src 0 pwl(0 0 {start} 0 {start+1n} {vdd} {start+period/2} {vdd} {start+period/2+1n} 0
+ {start+period} 0 {start+period+1n} {vdd} {start+1.5*period} {vdd} {start+1.5*period+1n} 0
+ {t2} 0 {t2+1n} {vdd} {t2+period/2} {vdd} {t2+period/2+1n} 0)

* decision held low, so every p2d selects the opposite reference
vdh  dac_hi 0 0
vdhb dac_hi_b 0 {vdd}

* reset released on the p1 edge of the third cycle
vrs  rs_src 0 pwl(0 {vdd} {t2+1n} {vdd} {t2+2n} 0)

* ------------------------------------------------------------------------------
* Testbench copies
* ------------------------------------------------------------------------------

* OTA1 compensation, the sub-blocks
iib  vdd ibias 10u
xcib ibias 0 cparasitic c=1p
xbias ibias vcmo vcmi ib1 ib2 vdd 0 bias
xmb2 ib2 ib2 vdd vdd sg13_lv_pmos w=4u l=1u
rrp  refp_src refp 50
rrn  refn_src refn 50
rip  inp_src vinp 10k
rin  inn_src vinn 10k
rck  ck_src clk 100
xclk clk p1 p1b p1d p1db p2 p2b p2d p2db vdd 0 clkgen
xdl1 p2dn p2d vdd 0 sg13g2_inv_1
xdl2 dac_lo p2dn vdd 0 sg13g2_inv_1
xdl3 dac_lo_b dac_lo vdd 0 sg13g2_inv_1
rrs  rs_src int_rst 1k
xrsi int_rst_b int_rst vdd 0 sg13g2_inv_1
xnet vinp vinn refp refn y1p y1n sump sumn vcmi
+ p1 p1b p1d p1db p2 p2b dac_hi dac_hi_b dac_lo dac_lo_b int_rst int_rst_b vdd 0
+ int1_net
xamp  sump sumn y1p y1n vcmo ib1 vc1 x1p x1n vrep vavg vavg vdd 0 ota1_amp
xcmfa x1p x1n vrep vc1 ib1 vdd 0 ota1_cmfb1
xs2p y1p b2p p1d p1db vdd 0 tgate wn=1u wp=2u l=0.13u
xs2n y1n b2n p1d p1db vdd 0 tgate wn=1u wp=2u l=0.13u
xc2p t2p b2p cap_cmim w=18.25u l=18.25u
xc2n t2n b2n cap_cmim w=18.25u l=18.25u
xr2p t2p vcmi p1 p1b vdd 0 tgate wn=1u wp=0.5u l=0.13u
xr2n t2n vcmi p1 p1b vdd 0 tgate wn=1u wp=0.5u l=0.13u
xst2p t2p vcmi p2 p2b vdd 0 tgate wn=1u wp=0.5u l=0.13u
xst2n t2n vcmi p2 p2b vdd 0 tgate wn=1u wp=0.5u l=0.13u

* reference compensation
iibr  vdd ibiasr 10u
xcibr ibiasr 0 cparasitic c=1p
xbiasr ibiasr vcmor vcmir ib1r ib2r vdd 0 bias
xmb2r ib2r ib2r vdd vdd sg13_lv_pmos w=4u l=1u
rrpr  refp_src refpr 50
rrnr  refn_src refnr 50
ripr  inp_src vinpr 10k
rinr  inn_src vinnr 10k
rckr  ck_src clkr 100
xclkr clkr p1r p1br p1dr p1dbr p2r p2br p2dr p2dbr vdd 0 clkgen
xdl1r p2dnr p2dr vdd 0 sg13g2_inv_1
xdl2r dac_lor p2dnr vdd 0 sg13g2_inv_1
xdl3r dac_lo_br dac_lor vdd 0 sg13g2_inv_1
rrsr  rs_src int_rstr 1k
xrsir int_rst_br int_rstr vdd 0 sg13g2_inv_1
xnetr vinpr vinnr refpr refnr y1pr y1nr sumpr sumnr vcmir
+ p1r p1br p1dr p1dbr p2r p2br dac_hi dac_hi_b dac_lor dac_lo_br int_rstr int_rst_br vdd 0
+ int1_net
xampr sumpr sumnr y1pr y1nr vcmor ib1r vc1r x1pr x1nr vrepr vavgr vavgr vdd 0 ota1_amp_comp
+ cc=115.5u rzl=1.7u
xcmfr x1pr x1nr vrepr vc1r ib1r vdd 0 ota1_cmfb1
xs2pr y1pr b2pr p1dr p1dbr vdd 0 tgate wn=1u wp=2u l=0.13u
xs2nr y1nr b2nr p1dr p1dbr vdd 0 tgate wn=1u wp=2u l=0.13u
xc2pr t2pr b2pr cap_cmim w=18.25u l=18.25u
xc2nr t2nr b2nr cap_cmim w=18.25u l=18.25u
xr2pr t2pr vcmir p1r p1br vdd 0 tgate wn=1u wp=0.5u l=0.13u
xr2nr t2nr vcmir p1r p1br vdd 0 tgate wn=1u wp=0.5u l=0.13u
xst2pr t2pr vcmir p2r p2br vdd 0 tgate wn=1u wp=0.5u l=0.13u
xst2nr t2nr vcmir p2r p2br vdd 0 tgate wn=1u wp=0.5u l=0.13u

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
* 0.1% of 0.25 V is finer than the default tolerances, so they are tightened.
.options reltol=1e-5 vntol=1e-9 chgtol=1e-17 method=gear
.tran 0.1n {tstop} 0 0.1n
.save v(p2) v(y1p) v(y1n) v(p2r) v(y1pr) v(y1nr)

.control
run
set wr_singlescale
set wr_vecnames
wrdata comp_step.dat v(p2) v(y1p) v(y1n) v(p2r) v(y1pr) v(y1nr)
echo "period_s $&period" > comp_step.info
.endc
.end
