change_stage1: telescopic first stage against the plain PMOS pair
* ==============================================================================
* stage1.sp           telescopic first stage against the plain pair
* ==============================================================================

* ------------------------------------------------------------------------------
* Telescopic variant of the OTA1 amplifier
* ------------------------------------------------------------------------------
* The output stage, output CMFB and compensation are those of ota1_amp. The
* first stage keeps 104 uA of tail and the 69 um/6 um loads, and each device
* of the stack is sized for an overdrive of the reference design's class-AB
* table: about 100 mV in the pair and the PMOS cascodes, 157 to 173 mV in the
* tail, the NMOS cascodes and the loads (145, 99, 112, 187 and 163 mV in this
* circuit at typ). The tail has its own mirror from vbt, and the cascode
* gates vbpc and vbnc come from the testbench.

.subckt ota1_amp_telescopic inp inn outp outn vcmo ib1 vc1 x1p x1n vrep vavg vsen
+ vbt vbpc vbnc vdd vss

* bias
xmb0  ib1   ib1   vdd   vdd   sg13_lv_pmos w=25u  l=0.5u ng=5
xmbr  vrep  ib1   vdd   vdd   sg13_lv_pmos w=12.5u l=0.5u ng=2
xmrep vrep  vrep  vss   vss   sg13_lv_nmos w=1.5u l=1.5u ng=1
xmbn0 vbn   ib1   vdd   vdd   sg13_lv_pmos w=12.5u l=0.5u ng=2
xmbn  vbn   vbn   vss   vss   sg13_lv_nmos w=2.5u l=0.5u ng=1

* telescopic first stage
xmt   tail  vbt   vdd   vdd   sg13_lv_pmos w=52u  l=0.5u ng=10 ; 104 uA at 157 mV
xm1   d1p   inp   tail  vdd   sg13_lv_pmos w=150u l=1.45u ng=12 ; 52 uA at 100 mV
xm2   d1n   inn   tail  vdd   sg13_lv_pmos w=150u l=1.45u ng=12 ; matches xm1
xm1c  x1p   vbpc  d1p   vdd   sg13_lv_pmos w=45u  l=0.5u ng=9  ; 52 uA at 106 mV
xm2c  x1n   vbpc  d1n   vdd   sg13_lv_pmos w=45u  l=0.5u ng=9  ; matches xm1c
xm3c  x1p   vbnc  s3    vss   sg13_lv_nmos w=5u   l=0.5u ng=1  ; 52 uA at 173 mV
xm4c  x1n   vbnc  s4    vss   sg13_lv_nmos w=5u   l=0.5u ng=1  ; matches xm3c
xm3   s3    vc1   vss   vss   sg13_lv_nmos w=69u  l=6u   ng=6  ; the OTA1 load, 164 mV
xm4   s4    vc1   vss   vss   sg13_lv_nmos w=69u  l=6u   ng=6  ; matches xm3

* class-AB output
xmnop outp  x1p   vss   vss   sg13_lv_nmos w=9u   l=1.5u ng=3
xmnmp gpp   x1n   vss   vss   sg13_lv_nmos w=2.625u l=1.5u ng=1
xmpdp gpp   gpp   vdd   vdd   sg13_lv_pmos w=8u   l=0.5u ng=2
xmpop outp  gpp   vdd   vdd   sg13_lv_pmos w=16u  l=0.5u ng=4
xmnon outn  x1n   vss   vss   sg13_lv_nmos w=9u   l=1.5u ng=3
xmnmn gpn   x1p   vss   vss   sg13_lv_nmos w=2.625u l=1.5u ng=1
xmpdn gpn   gpn   vdd   vdd   sg13_lv_pmos w=8u   l=0.5u ng=2
xmpon outn  gpn   vdd   vdd   sg13_lv_pmos w=16u  l=0.5u ng=4

* Miller compensation
xrzp  x1p   czp   vss   rppd w=0.5u l=5.6u
xccp  czp   outp        cap_cmim w=70u l=70u
xrzn  x1n   czn   vss   rppd w=0.5u l=5.6u
xccn  czn   outn        cap_cmim w=70u l=70u

* output common-mode sense and CMFB
xrap  outp  vavg  vss   rppd w=0.5u l=76u  b=19
xran  outn  vavg  vss   rppd w=0.5u l=76u  b=19
xcap  outp  vavg        cap_cmim w=10u l=10u
xcan  outn  vavg        cap_cmim w=10u l=10u
xmt2p t2p   vbn   vss   vss   sg13_lv_nmos w=5u   l=0.5u ng=1
xmcap gdum  vsen  t2p   vss   sg13_lv_nmos w=50u  l=1u   ng=4
xmcbp gpp   vcmo  t2p   vss   sg13_lv_nmos w=50u  l=1u   ng=4
xmt2n t2n   vbn   vss   vss   sg13_lv_nmos w=5u   l=0.5u ng=1
xmcan gdum  vsen  t2n   vss   sg13_lv_nmos w=50u  l=1u   ng=4
xmcbn gpn   vcmo  t2n   vss   sg13_lv_nmos w=50u  l=1u   ng=4
xmpdd gdum  gdum  vdd   vdd   sg13_lv_pmos w=8u   l=0.5u ng=2
.ends ota1_amp_telescopic

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------

vdd   vdd   0     {vdd}
vcmo0 vcmo0 0     {vdd/2}
rcmo  vcmo0 vcmo  2k
xccmo vcmo  0     cap_cmim w=60u l=60u

* bias pin sinks, cascode mirror output impedance
ib1   ib1   0     10u
rib1  ib1   0     20meg
ib1t  ib1t  0     10u
rib1t ib1t  0     20meg

* telescopic tail mirror, 10 uA at the tail density
ibt   vbt   0     10u
xmbt  vbt   vbt   vdd   vdd   sg13_lv_pmos w=5u l=0.5u ng=1

* cascode gates, set by the search below
vbpc  vbpc  0     0.2
vbnc  vbnc  0     0.6

* ------------------------------------------------------------------------------
* DC feedback with a forced output difference
* ------------------------------------------------------------------------------
* Each output feeds the opposite input through a 1:2 divider whose foot sits
* at -+vy/2, so the output difference settles at vy and the input common
* mode near vcmo/2, as in the OTA1 benches.

vfp   footp 0     dc 0
vfn   footn 0     dc 0

* plain pair, the OTA1 sub-blocks
rfp   op    inn   1meg
rgp   inn   footp 1meg
rfn   on    inp   1meg
rgn   inp   footn 1meg
xcip  op    lp    cap_cmim w=73u l=73u
xcsp  lp    0     cap_cmim w=36.5u l=36.5u
xcin  on    ln    cap_cmim w=73u l=73u
xcsn  ln    0     cap_cmim w=36.5u l=36.5u
rlp   lp    0     1T
rln   ln    0     1T
xamp  inp   inn   op    on    vcmo  ib1   vc1   x1p   x1n   vrep  vavg  vavg  vdd 0 ota1_amp
xcmfb x1p   x1n   vrep  vc1   ib1   vdd   0     ota1_cmfb1

* telescopic stage
rfpt  opt   innt  1meg
rgpt  innt  footp 1meg
rfnt  ont   inpt  1meg
rgnt  inpt  footn 1meg
xcipt opt   lpt   cap_cmim w=73u l=73u
xcspt lpt   0     cap_cmim w=36.5u l=36.5u
xcint ont   lnt   cap_cmim w=73u l=73u
xcsnt lnt   0     cap_cmim w=36.5u l=36.5u
rlpt  lpt   0     1T
rlnt  lnt   0     1T
xtel  inpt  innt  opt   ont   vcmo  ib1t  vc1t  x1pt  x1nt  vrept vavgt vavgt
+     vbt   vbpc  vbnc  vdd   0     ota1_amp_telescopic
xcmft x1pt  x1nt  vrept vc1t  ib1t  vdd   0     ota1_cmfb1

.control
set noaskquit
op
let vh = v(vdd)
set vh = "$&vh"

* ------------------------------------------------------------------------------
* Cascode gate search
* ------------------------------------------------------------------------------
* The NMOS stack and the PMOS stack meet at x1, which the first-stage CMFB
* holds, so each gate is searched on its own, in 29 steps of 25 mV: vbnc
* from 0.3 V, vbpc from ground. The best gate is kept at each
* corner, which gives the telescopic stage ideal, tracking cascode bias.
* Every operating point makes a new plot, so the running values are kept
* in variables.

set best = -1
set bestn = 0
set gate = 0.3
repeat 29
  alter vbnc dc = $gate
  op
  let m = min(@n.xtel.xm3.nsg13_lv_nmos[vds]-@n.xtel.xm3.nsg13_lv_nmos[vdss], @n.xtel.xm3c.nsg13_lv_nmos[vds]-@n.xtel.xm3c.nsg13_lv_nmos[vdss])
  if m > $best
    set best = "$&m"
    set bestn = $gate
  end
  let next = $gate + 0.025
  set gate = "$&next"
end
alter vbnc dc = $bestn

set best = -1
set bestp = 0
set gate = 0
repeat 29
  alter vbpc dc = $gate
  op
  let m1 = @n.xtel.xmt.nsg13_lv_pmos[vds]-@n.xtel.xmt.nsg13_lv_pmos[vdss]
  let m2 = @n.xtel.xm1.nsg13_lv_pmos[vds]-@n.xtel.xm1.nsg13_lv_pmos[vdss]
  let m3 = @n.xtel.xm1c.nsg13_lv_pmos[vds]-@n.xtel.xm1c.nsg13_lv_pmos[vdss]
  let m = min(min(m1, m2), m3)
  if m > $best
    set best = "$&m"
    set bestp = $gate
  end
  let next = $gate + 0.025
  set gate = "$&next"
end
alter vbpc dc = $bestp
echo "cascode gates: vbnc $bestn V, vbpc $bestp V"

* overdrives of the telescopic stack, for the log
op
foreach dev xtel.xmt xtel.xm1 xtel.xm1c
  let od = @n.{$dev}.nsg13_lv_pmos[vgt]
  echo "overdrive $dev: $&od V"
end
foreach dev xtel.xm3c xtel.xm3
  let od = @n.{$dev}.nsg13_lv_nmos[vgt]
  echo "overdrive $dev: $&od V"
end

* ------------------------------------------------------------------------------
* Margins at rest and at y1 = +-0.4 V
* ------------------------------------------------------------------------------

set plain = 1
set tele = 1
foreach vy 0 0.4 -0.4
  alter vfp dc = -$vy/2
  alter vfn dc = $vy/2
  op
  foreach dev xamp.xmt xamp.xm1 xamp.xm2
    let m = @n.{$dev}.nsg13_lv_pmos[vds]-@n.{$dev}.nsg13_lv_pmos[vdss]
    echo "y1 $vy V, plain $dev: $&m V"
    let low = min($plain, m)
    set plain = "$&low"
  end
  foreach dev xamp.xm3 xamp.xm4
    let m = @n.{$dev}.nsg13_lv_nmos[vds]-@n.{$dev}.nsg13_lv_nmos[vdss]
    echo "y1 $vy V, plain $dev: $&m V"
    let low = min($plain, m)
    set plain = "$&low"
  end
  foreach dev xtel.xmt xtel.xm1 xtel.xm2 xtel.xm1c xtel.xm2c
    let m = @n.{$dev}.nsg13_lv_pmos[vds]-@n.{$dev}.nsg13_lv_pmos[vdss]
    echo "y1 $vy V, telescopic $dev: $&m V"
    let low = min($tele, m)
    set tele = "$&low"
  end
  foreach dev xtel.xm3c xtel.xm4c xtel.xm3 xtel.xm4
    let m = @n.{$dev}.nsg13_lv_nmos[vds]-@n.{$dev}.nsg13_lv_nmos[vdss]
    echo "y1 $vy V, telescopic $dev: $&m V"
    let low = min($tele, m)
    set tele = "$&low"
  end
  let y = v(op)-v(on)
  let yt = v(opt)-v(ont)
  let incm = (v(inp)+v(inn))/2
  let x1 = (v(x1pt)+v(x1nt))/2-v(vrept)
  echo "y1 $vy V: plain $&y V, telescopic $&yt V, input cm $&incm V, telescopic x1 cm error $&x1 V"
end

let plainmv = 1e3*$plain
let telemv = 1e3*$tele
echo "plain_margin_mv = $&plainmv"
echo "telescopic_margin_mv = $&telemv"
.endc
.end
