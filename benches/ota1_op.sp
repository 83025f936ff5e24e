ota1_op: OTA1 operating point, saturation margin, gain and bandwidth
* ==============================================================================
* ota1_op.sp          OTA1 operating point and open-loop response
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------
* Each OTA1 copy below has a bias block of its own, as in the product. The
* bias blocks run from vddb, so that i(vdd) is OTA1's supply current alone.

vdd    vdd    0      {vdd}
vddb   vddb   0      {vdd}

* bench currents with their source resistance and pad
iib    vddb   ibias  10u
rib    vddb   ibias  100meg
xcib   ibias  0      cparasitic c=1p
iibq   vddb   ibiasq 10u
ribq   vddb   ibiasq 100meg
xcibq  ibiasq 0      cparasitic c=1p
iibs   vddb   ibiass 10u
ribs   vddb   ibiass 100meg
xcibs  ibiass 0      cparasitic c=1p

* xdut, the operating-point copy and the slew copy
xbias  ibias  vcmo   vcmi   ib1    ib2    vddb   0      bias
xbiasq ibiasq vcmoq  vcmiq  ibq    ib2q   vddb   0      bias
xbiass ibiass vcmos  vcmis  ibs    ib2s   vddb   0      bias

* ib2 into OTA2's bias diode
xmb2   ib2    ib2    vddb   vddb   sg13_lv_pmos w=40u l=1u ng=8
xmb2q  ib2q   ib2q   vddb   vddb   sg13_lv_pmos w=40u l=1u ng=8
xmb2s  ib2s   ib2s   vddb   vddb   sg13_lv_pmos w=40u l=1u ng=8

* ------------------------------------------------------------------------------
* DC feedback, AC open loop
* ------------------------------------------------------------------------------
* A 1:2 divider from each output to the opposite input closes the loop at DC
* and puts the input common mode at vcmo/2 (0.27 to 0.33 V over the corners,
* against 0.28 to 0.31 V of vcmi).
* The 1 GH chokes open the loop above 1 Hz, and the 1 F couplers bring in the
* differential test signal.

lfp   op    fbp   1G
lfn   on    fbn   1G
rfp   fbp   inn   1meg
rgp   inn   0     1meg
rfn   fbn   inp   1meg
rgn   inp   0     1meg
vacp  acp   0     dc 0 ac 0.5
vacn  acn   0     dc 0 ac 0.5 180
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
* Operating-point copy from the sub-blocks, on its own supply
* ------------------------------------------------------------------------------
* The drawn OTA1 is flat once extracted and its devices are renumbered, so the
* saturation margin and quiescent current are probed on this copy, built as in
* the ota1 top. It has the DC feedback and load of xdut and no AC input.

vddq  vddq  0     {vdd}
rfpq  opq   innq  1meg
rgpq  innq  0     1meg
rfnq  onq   inpq  1meg
rgnq  inpq  0     1meg
xcipq opq   lpq   cap_cmim w=73u l=73u
xcspq lpq   0     cap_cmim w=36.5u l=36.5u
xcinq onq   lnq   cap_cmim w=73u l=73u
xcsnq lnq   0     cap_cmim w=36.5u l=36.5u
rlpq  lpq   0     1T
rlnq  lnq   0     1T
xamp  inpq  innq  opq  onq  vcmoq ibq vc1 x1p x1n vrep vavg vavg vddq 0 ota1_amp
xcmfb x1p   x1n   vrep vc1  ibq  vddq 0  ota1_cmfb1

* ------------------------------------------------------------------------------
* Slew copy on its own supply
* ------------------------------------------------------------------------------
* Resistive 1:2 feedback whose feet step by 0.4 V, so the output difference
* swings from +0.4 V to -0.4 V. Equal capacitors across the divider make
* the input step at once, so the pair is fully steered. They must be large
* against the pair's own gate capacitance (about 2 pF), or the step divides
* down and the bench reads the small-signal speed instead of the slew rate.
* Slew is taken over 20% to 80% of the transition.

vdds  vdds  0     {vdd}
vfps  fps   0     pulse(-0.2 0.2 100n 1n 1n 1u 2u)
vfns  fns   0     pulse(0.2 -0.2 100n 1n 1n 1u 2u)
rfps  ops   inns  1meg
rgps  inns  fps   1meg
rfns  ons   inps  1meg
rgns  inps  fns   1meg
cfps  ops   inns  10p
cgps  inns  fps   10p
cfns  ons   inps  10p
cgns  inps  fns   10p
xcips ops   lps   cap_cmim w=73u l=73u
xcsps lps   0     cap_cmim w=36.5u l=36.5u
xcins ons   lns   cap_cmim w=73u l=73u
xcsns lns   0     cap_cmim w=36.5u l=36.5u
rlps  lps   0     1T
rlns  lns   0     1T
xslew inps  inns  ops  ons  vcmos ibs vdds 0 ota1

.control
set noaskquit
op

* Saturation margin is vds - vdss as PSP reports them through OSDI.
let worst = 1
foreach dev xamp.xmb0 xamp.xmbr xamp.xmbn0 xamp.xmt xamp.xm1 xamp.xm2 xamp.xmpdp xamp.xmpop xamp.xmpdn xamp.xmpon xamp.xmpdd xcmfb.xmt xcmfb.xma xcmfb.xmb xcmfb.xmc
  let margin = @n.{$dev}.nsg13_lv_pmos[vds]-@n.{$dev}.nsg13_lv_pmos[vdss]
  echo "sat $dev: $&margin V"
  if margin < worst
    let worst = margin
  end
end
foreach dev xamp.xmrep xamp.xmbn xamp.xm3 xamp.xm4 xamp.xmnop xamp.xmnmp xamp.xmnon xamp.xmnmn xamp.xmt2p xamp.xmcap xamp.xmcbp xamp.xmt2n xamp.xmcan xamp.xmcbn xcmfb.xmd xcmfb.xmdd
  let margin = @n.{$dev}.nsg13_lv_nmos[vds]-@n.{$dev}.nsg13_lv_nmos[vdss]
  echo "sat $dev: $&margin V"
  if margin < worst
    let worst = margin
  end
end
let sat = 1e3*worst
let iq = 1e6*@n.xamp.xmnop.nsg13_lv_nmos[ids]
let supply = -1e6*i(vdd)
let cmout = 1e3*((v(op)+v(on))/2-v(vcmo))
let x1cm = 1e3*((v(x1p)+v(x1n))/2-v(vrep))
let vcmin = (v(inp)+v(inn))/2
set sat = $&sat
set iq = $&iq
set supply = $&supply
let vcmib = v(vcmi)
echo "input common mode: $&vcmin V, bias vcmi $&vcmib V"
echo "output cm error: $&cmout mV"
echo "first-stage cm error: $&x1cm mV"

ac dec 40 1 1g
let a = db(op-on)
meas ac gain find a at=10
meas ac ugf when a=0 fall=1
let gbw = ugf/1e6
set gain = $&gain
set gbw = $&gbw

* The chokes and couplers of the AC circuit stall the transient, so they are
* shrunk first. The AC circuit then idles as a closed loop.
alter lfp = 1u
alter lfn = 1u
alter cacp = 1p
alter cacn = 1p
save ops ons
tran 0.1n 400n
let y = v(ops)-v(ons)
meas tran tfall1 when y=0.24 fall=1
meas tran tfall2 when y=-0.24 fall=1
let slew = 0.48/(tfall2-tfall1)/1e6

echo "slew_vus = $&slew"
echo "sat_margin_mv = $sat"
echo "iq_ua = $iq"
echo "supply_ua = $supply"
echo "gain_db = $gain"
echo "gbw_mhz = $gbw"
.endc
.end
