int1_reset first integrator reset and release
* ==============================================================================
* int1_reset.sp        first integrator reset, tail headroom and release
* ==============================================================================
* The reset runs for three cycles with the clock going, is released on a p1
* edge, and the summing nodes are read one period later. Device headroom is
* read from the transient, at the end of the reset.

.include ../ip/integrator1.spice

* ------------------------------------------------------------------------------
* Conditions
* ------------------------------------------------------------------------------
.param period  = 390.625n
.param start   = 10n
.param release = {3*period + start}
.param tstop   = {release + period + 20n}
.csparam release = {release}
.csparam period  = {period}
.csparam tstop   = {tstop}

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
* Input at +0.25 FS through 10 kohm per side
* ------------------------------------------------------------------------------
vip  inp_src 0 0.6625
vin  inn_src 0 0.5375
rip  inp_src vinp 10k
rin  inn_src vinn 10k

* ------------------------------------------------------------------------------
* Clock, phases and decision
* ------------------------------------------------------------------------------
vck  ck_src 0 pulse(0 {vdd} {start} 1n 1n {period/2 - 1n} {period})
rck  ck_src clk 100
xclk clk p1 p1b p1d p1db p2 p2b p2d p2db vdd 0 clkgen
xdl1 p2dn p2d vdd 0 sg13g2_inv_1
xdl2 dac_lo p2dn vdd 0 sg13g2_inv_1
xdl3 dac_lo_b dac_lo vdd 0 sg13g2_inv_1
vdh  dac_hi 0 0
vdhb dac_hi_b 0 {vdd}

* ------------------------------------------------------------------------------
* Reset, released on a p1 edge
* ------------------------------------------------------------------------------
vrs  rs_src 0 pwl(0 {vdd} {release+1n} {vdd} {release+2n} 0)
rrs  rs_src int_rst 1k
xrsi int_rst_b int_rst vdd 0 sg13g2_inv_1

* ------------------------------------------------------------------------------
* Device under test and the next stage's sampling network
* ------------------------------------------------------------------------------
* The integrator is built as in integrator1, with OTA1 from its two sub-blocks
* joined as in the ota1 top. The drawn OTA1 is flat once extracted, and the
* tail and pair are probed here.
xnet vinp vinn refp refn y1p y1n sump sumn vcmi
+    p1 p1b p1d p1db p2 p2b dac_hi dac_hi_b dac_lo dac_lo_b int_rst int_rst_b vdd 0
+    int1_net
xamp  sump sumn y1p y1n vcmo ib1 vc1 x1p x1n vrep vavg vavg vdd 0 ota1_amp
xcmfb x1p  x1n  vrep vc1 ib1 vdd 0 ota1_cmfb1
xs2p y1p  b2p p1d p1db vdd 0 tgate wn=1u wp=2u l=0.13u
xs2n y1n  b2n p1d p1db vdd 0 tgate wn=1u wp=2u l=0.13u
xc2p t2p  b2p cap_cmim w=18.25u l=18.25u
xc2n t2n  b2n cap_cmim w=18.25u l=18.25u
xr2p t2p  vcmi p1 p1b vdd 0 tgate wn=1u wp=0.5u l=0.13u
xr2n t2n  vcmi p1 p1b vdd 0 tgate wn=1u wp=0.5u l=0.13u
* The plates of this network float while p1 is low, and with only switch
* leakage to hold them the operating point at slow_cold found no solution.
* These bench-only paths (0.5 ms with the plates) hold them at DC.
rd2p b2p  vcmi 1G
rd2n b2n  vcmi 1G
rd3p t2p  vcmi 1G
rd3n t2n  vcmi 1G

* With the booster of the input switches the operating point at slow_cold
* is found only with KLU.
.options method=gear reltol=1e-4 klu
.save v(sump) v(sumn) v(vcmi)

.control
save v(sump) v(sumn) v(vcmi)
+ @n.xamp.xmt.nsg13_lv_pmos[vds] @n.xamp.xmt.nsg13_lv_pmos[vdss]
+ @n.xamp.xm1.nsg13_lv_pmos[vds] @n.xamp.xm1.nsg13_lv_pmos[vdss]
tran 0.5n $&tstop 0 1n

* tail and pair headroom at the end of reset
let before = release - 5n
let tail = 1e3*(@n.xamp.xmt.nsg13_lv_pmos[vds] - @n.xamp.xmt.nsg13_lv_pmos[vdss])
let pair = 1e3*(@n.xamp.xm1.nsg13_lv_pmos[vds] - @n.xamp.xm1.nsg13_lv_pmos[vdss])
meas tran tail_end find tail at=$&before
meas tran pair_end find pair at=$&before
let tail_margin_mv = tail_end
if pair_end < tail_end
  let tail_margin_mv = pair_end
end
echo "tail_margin_mv = $&tail_margin_mv"

* summing nodes one period after release
let at = release + period
meas tran sp find v(sump) at=$&at
meas tran sn find v(sumn) at=$&at
meas tran vc find v(vcmi) at=$&at
let ep = abs(sp - vc)
let en = abs(sn - vc)
let sum_error_mv = 1e3*ep
if en > ep
  let sum_error_mv = 1e3*en
end
echo "sum_error_mv = $&sum_error_mv"
.endc
