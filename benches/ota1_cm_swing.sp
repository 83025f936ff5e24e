ota1_cm_swing: OTA1 output common mode at full differential swing
* ==============================================================================
* ota1_cm_swing.sp          OTA1 output common mode at y1 = +-0.4 V
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------
* The whole cell and its open copy each have a bias block of their own.

vdd    vdd    0      {vdd}

* bench currents with their source resistance and pad
iib    vdd    ibias  10u
rib    vdd    ibias  100meg
xcib   ibias  0      cparasitic c=1p
iibb   vdd    ibiasb 10u
ribb   vdd    ibiasb 100meg
xcibb  ibiasb 0      cparasitic c=1p

xbias  ibias  vcmo   vcmi   ib1    ib2    vdd    0      bias
xbiasb ibiasb vcmob  vcmib  ib1b   ib2b   vdd    0      bias

* ib2 into OTA2's bias diode
xmb2   ib2    ib2    vdd    vdd    sg13_lv_pmos w=40u l=1u ng=8
xmb2b  ib2b   ib2b   vdd    vdd    sg13_lv_pmos w=40u l=1u ng=8

* ------------------------------------------------------------------------------
* DC feedback with a forced output difference
* ------------------------------------------------------------------------------
* Each output feeds the opposite input through a 1:2 divider whose foot sits
* at -+vy/2, so the loop settles at v(op) - v(on) = vy with the input common
* mode near vcmo/2.

vfp   footp 0     dc 0
vfn   footn 0     dc 0
rfp   op    inn   1meg
rgp   inn   footp 1meg
rfn   on    inp   1meg
rgn   inp   footn 1meg

* charge-transfer load
xcip  op    lp    cap_cmim w=73u l=73u
xcsp  lp    0     cap_cmim w=36.5u l=36.5u
xcin  on    ln    cap_cmim w=73u l=73u
xcsn  ln    0     cap_cmim w=36.5u l=36.5u
rlp   lp    0     1T
rln   ln    0     1T

xdut  inp   inn   op    on    vcmo  ib1   vdd  0    ota1

* ------------------------------------------------------------------------------
* Copy with the output CM loop open at vavg, for the loop gain
* ------------------------------------------------------------------------------
* ota1_open is the extracted OTA1 with its loops ending on ports, in the same
* feedback. The probe sits between the resistive averager (vavgd) and the
* CMFB2 pair gates (vavgl).

rfpb  opb   innb  1meg
rgpb  innb  footp 1meg
rfnb  onb   inpb  1meg
rgnb  inpb  footn 1meg
xcipb opb   lpb   cap_cmim w=73u l=73u
xcspb lpb   0     cap_cmim w=36.5u l=36.5u
xcinb onb   lnb   cap_cmim w=73u l=73u
xcsnb lnb   0     cap_cmim w=36.5u l=36.5u
rlpb  lpb   0     1T
rlnb  lnb   0     1T
xopen inpb  innb  opb   onb   vcmob ib1b  vdd   0    vc1b  vc1b  vavgd vavgl ota1_open
vtp   vavgl vavgd dc 0 ac 0
itp   0     vavgd dc 0 ac 0

.control
set noaskquit
let worst = 0
let lgmin = 1000
foreach vy 0.4 -0.4
  alter vfp dc = -$vy/2
  alter vfn dc = $vy/2
  op
  let y = v(op)-v(on)
  let cm = 1e3*abs((v(op)+v(on))/2-v(vcmo))
  let split = 1e3*max(abs(v(opb)-v(op)), abs(v(onb)-v(on)))
  echo "swing $vy V: y1 $&y V, output common-mode error $&cm mV"
  echo "swing $vy V: split copy differs from the cell by $&split mV"
  set cmerr = $&cm
  alter itp acmag = 0
  alter vtp acmag = 1
  ac dec 20 100 1g
  set injv = $curplot
  alter vtp acmag = 0
  alter itp acmag = 1
  ac dec 20 100 1g
  let v1 = {$injv}.vavgl
  let i1 = -{$injv}.vtp#branch
  let v2 = vavgl
  let i2 = -vtp#branch
  let q = 2*(i1*v2-v1*i2)+v1+i2
  let tdb = db((1-q)/q)
  meas ac lg find tdb at=1e3
  set lg = $&lg
  echo "swing $vy V: common-mode loop gain $lg dB"
  if $cmerr > worst
    let worst = $cmerr
  end
  if $lg < lgmin
    let lgmin = $lg
  end
  alter itp acmag = 0
end
echo "cm_error_mv = $&worst"
echo "cm_gain_db = $&lgmin"
.endc
.end
