mod_dc whole modulator on transistors at a DC input
* ==============================================================================
* mod_dc.sp            modulator DC conversion, bitstream and peaks
* ==============================================================================

.include ../ip/integrator1.spice
.include ../ip/integrator2.spice
.include ../ip/modulator.spice

* ------------------------------------------------------------------------------
* Conditions
* ------------------------------------------------------------------------------
.param period  = 390.625n
.param infs    = 0.25
.param cycles  = 222
.param release = {2*period + 100n}
.param tstop   = {cycles*period}
.csparam infs   = {infs}
.csparam period = {period}

* ------------------------------------------------------------------------------
* Supply, bias and references
* ------------------------------------------------------------------------------
vsup vdd 0 {vdd}
* bench bias current hangs from vdd, so its power counts
iib  vdd ibias 10u
rib  vdd ibias 100meg
* pad and source capacitance of the bias input
xcib ibias 0 cparasitic c=1p
vrp  refp_src 0 0.85
vrn  refn_src 0 0.35
rrp  refp_src refp 50
rrn  refn_src refn 50

* ------------------------------------------------------------------------------
* Input through 10 kohm per side
* ------------------------------------------------------------------------------
vip  inp_src 0 {0.6 + infs*0.25}
vin  inn_src 0 {0.6 - infs*0.25}
rip  inp_src vinp 10k
rin  inn_src vinn 10k
* pad and source capacitance of the inputs
xcip vinp 0 cparasitic c=1p
xcin vinn 0 cparasitic c=1p

* ------------------------------------------------------------------------------
* Clock and reset, real edges
* ------------------------------------------------------------------------------
vck  ck_src 0 pulse(0 {vdd} {period/4} 1n 1n {period/2 - 1n} {period})
rck  ck_src clk 100
vrs  rs_src 0 pwl(0 0 {release} 0 {release + 1n} {vdd})
rrs  rs_src rst_n 1k

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------
xdut vinp vinn refp refn clk rst_n ibias dout vdd 0 modulator
xldo dout 0 cparasitic c=10f

* Some internal nodes of the kit flip-flops carry no capacitance, and Newton
* fails there at clock edges ("timestep too small"), so cshunt puts 2 fF on
* every node, well below the estimated wire loads. With 1 fF, runs of the
* circuit with boosted input switches stopped as p1 rose, where the
* comparator regenerates while the clock generator's slow delay inverter
* switches. rshunt gives every node 1 Tohm to ground, a DC path for the
* boosted gates that float between their drivers; it takes 0.3 pA from a
* summing node, 1e-7 of a transfer. At reltol 1e-3 held latches flipped on
* solver error, so the run keeps 1e-4. KLU is used here because this deck
* has no .noise analysis.
.options method=gear reltol=1e-4 itl4=100 cshunt=2e-15 rshunt=1e12 klu
.tran 0.5n {tstop} 0 5n
.save v(clk) v(dout) v(xdut.int_rst) v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n) i(vsup)

.control
* ngspice lowers trtol from 7 to 1 for the whole circuit when any XSPICE
* instance is present, which nearly doubles the accepted points of the
* transistors. The event-driven logic integrates nothing, so the default
* stays.
set xtrtol=7
run
set wr_singlescale
set wr_vecnames
wrdata mod_dc.dat v(clk) v(dout) v(xdut.int_rst) v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n) i(vsup)
echo "input_fs $&infs" > mod_dc.info
echo "period_s $&period" >> mod_dc.info
.endc
