change_bias: OTA1 at the reference design's milliampere currents against tens of microamperes
* ==============================================================================
* bias_current.sp     OTA1 bias currents, milliamperes against microamperes
* ==============================================================================

* ------------------------------------------------------------------------------
* OTA1 at 18 times its currents
* ------------------------------------------------------------------------------
* Every transistor of ota1_amp and ota1_cmfb1 is 18 times wider with 18 times
* the fingers, so each runs at its own current density and the supply current
* comes near the reference design's 3.95 mA. The averager and the load are
* those of OTA1. One copy keeps the OTA1 compensation (Cc 7.35 pF, Rz 3.0
* kohm). The other scales its Miller network with the currents, Cc 18 times
* larger (132 pF) and Rz 18 times smaller (170 ohm).

.subckt ota1_amp_ma inp inn outp outn vcmo ib1 vc1 x1p x1n vrep vavg vsen vdd vss
+ params: cc=70u rzw=0.5u
* bias
xmb0  ib1   ib1   vdd   vdd   sg13_lv_pmos w=450u l=0.5u ng=90
xmbr  vrep  ib1   vdd   vdd   sg13_lv_pmos w=225u l=0.5u ng=36
xmrep vrep  vrep  vss   vss   sg13_lv_nmos w=27u l=1.5u ng=18
xmbn0 vbn   ib1   vdd   vdd   sg13_lv_pmos w=225u l=0.5u ng=36
xmbn  vbn   vbn   vss   vss   sg13_lv_nmos w=45u l=0.5u ng=18
* input pair and tail
xmt   tail  ib1   vdd   vdd   sg13_lv_pmos w=4680u l=0.5u ng=936
xm1   x1p   inp   tail  vdd   sg13_lv_pmos w=3744u l=1.45u ng=288
xm2   x1n   inn   tail  vdd   sg13_lv_pmos w=3744u l=1.45u ng=288
* first-stage loads
xm3   x1p   vc1   vss   vss   sg13_lv_nmos w=1242u l=6u ng=108
xm4   x1n   vc1   vss   vss   sg13_lv_nmos w=1242u l=6u ng=108
* class-AB output, outp side
xmnop outp  x1p   vss   vss   sg13_lv_nmos w=162u l=1.5u ng=54
xmnmp gpp   x1n   vss   vss   sg13_lv_nmos w=47.25u l=1.5u ng=18
xmpdp gpp   gpp   vdd   vdd   sg13_lv_pmos w=144u l=0.5u ng=36
xmpop outp  gpp   vdd   vdd   sg13_lv_pmos w=288u l=0.5u ng=72
* class-AB output, outn side
xmnon outn  x1n   vss   vss   sg13_lv_nmos w=162u l=1.5u ng=54
xmnmn gpn   x1p   vss   vss   sg13_lv_nmos w=47.25u l=1.5u ng=18
xmpdn gpn   gpn   vdd   vdd   sg13_lv_pmos w=144u l=0.5u ng=36
xmpon outn  gpn   vdd   vdd   sg13_lv_pmos w=288u l=0.5u ng=72
* Miller compensation
xrzp  x1p   czp   vss   rppd w={rzw} l=5.6u
xccp  czp   outp        cap_cmim w={cc} l={cc}
xrzn  x1n   czn   vss   rppd w={rzw} l=5.6u
xccn  czn   outn        cap_cmim w={cc} l={cc}
* output common-mode sense
xrap  outp  vavg  vss   rppd w=0.5u l=76u  b=19
xran  outn  vavg  vss   rppd w=0.5u l=76u  b=19
xcap  outp  vavg        cap_cmim w=10u l=10u
xcan  outn  vavg        cap_cmim w=10u l=10u
* output CMFB pairs, one into each mirror diode
xmt2p t2p   vbn   vss   vss   sg13_lv_nmos w=90u l=0.5u ng=18
xmcap gdum  vsen  t2p   vss   sg13_lv_nmos w=900u l=1u ng=72
xmcbp gpp   vcmo  t2p   vss   sg13_lv_nmos w=900u l=1u ng=72
xmt2n t2n   vbn   vss   vss   sg13_lv_nmos w=90u l=0.5u ng=18
xmcan gdum  vsen  t2n   vss   sg13_lv_nmos w=900u l=1u ng=72
xmcbn gpn   vcmo  t2n   vss   sg13_lv_nmos w=900u l=1u ng=72
* dummy diode for the sense halves, so both drains of a pair sit at one voltage
xmpdd gdum  gdum  vdd   vdd   sg13_lv_pmos w=144u l=0.5u ng=36
.ends ota1_amp_ma

.subckt ota1_cmfb1_ma x1p x1n vrep vc1 ib1 vdd vss
* tail
xmt   tail  ib1   vdd   vdd   sg13_lv_pmos w=180u l=0.5u ng=36
* sense pair, bulk on tail for headroom at slow_cold
xma   dum   x1p   tail  tail  sg13_lv_pmos w=180u l=0.5u ng=36
xmb   dum   x1n   tail  tail  sg13_lv_pmos w=180u l=0.5u ng=36
xmc   vc1   vrep  tail  tail  sg13_lv_pmos w=360u l=0.5u ng=72
* load mirror diode
xmd   vc1   vc1   vss   vss   sg13_lv_nmos w=47.7u l=6u ng=18
* dummy diode, so both halves of the pair see one drain voltage
xmdd  dum   dum   vss   vss   sg13_lv_nmos w=47.7u l=6u ng=18
.ends ota1_cmfb1_ma

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------
* Each copy has its own supply, so that its current is read alone.

vdd   vdd   0     {vdd}
vddm  vddm  0     {vdd}
vddc  vddc  0     {vdd}
vcmo0 vcmo0 0     {vdd/2}
rcmo  vcmo0 vcmo  2k
xccmo vcmo  0     cap_cmim w=60u l=60u

* bias pin sinks, cascode mirror output impedance
ib1   ib1   0     10u
rib1  ib1   0     20meg
ib1m  ib1m  0     180u
rib1m ib1m  0     1.1meg
ib1c  ib1c  0     180u
rib1c ib1c  0     1.1meg

* ------------------------------------------------------------------------------
* DC feedback, AC open loop, as in the OTA1 operating-point bench
* ------------------------------------------------------------------------------
* A 1:2 divider from each output to the opposite input closes the loop at DC.
* The 1 GH chokes open it above 1 Hz, and the 1 F couplers bring in the
* differential test signal.

vacp  acp   0     dc 0 ac 0.5
vacn  acn   0     dc 0 ac 0.5 180

* tens of microamperes, the OTA1 sub-blocks
lfp   op    fbp   1G
lfn   on    fbn   1G
rfp   fbp   inn   1meg
rgp   inn   0     1meg
rfn   fbn   inp   1meg
rgn   inp   0     1meg
cacp  acp   inp   1
cacn  acn   inn   1
xcip  op    lp    cap_cmim w=73u l=73u
xcsp  lp    0     cap_cmim w=36.5u l=36.5u
xcin  on    ln    cap_cmim w=73u l=73u
xcsn  ln    0     cap_cmim w=36.5u l=36.5u
rlp   lp    0     1T
rln   ln    0     1T
xwop  op    0     cparasitic c=20f
xwon  on    0     cparasitic c=20f
xamp  inp   inn   op    on    vcmo  ib1   vc1   x1p   x1n   vrep  vavg  vavg  vdd 0 ota1_amp
xcmfb x1p   x1n   vrep  vc1   ib1   vdd   0     ota1_cmfb1

* milliamperes, OTA1 compensation
lfpm  opm   fbpm  1G
lfnm  onm   fbnm  1G
rfpm  fbpm  innm  1meg
rgpm  innm  0     1meg
rfnm  fbnm  inpm  1meg
rgnm  inpm  0     1meg
cacpm acp   inpm  1
cacnm acn   innm  1
xcipm opm   lpm   cap_cmim w=73u l=73u
xcspm lpm   0     cap_cmim w=36.5u l=36.5u
xcinm onm   lnm   cap_cmim w=73u l=73u
xcsnm lnm   0     cap_cmim w=36.5u l=36.5u
rlpm  lpm   0     1T
rlnm  lnm   0     1T
xwopm opm   0     cparasitic c=20f
xwonm onm   0     cparasitic c=20f
xampm inpm  innm  opm   onm   vcmo  ib1m  vc1m  x1pm  x1nm  vrepm vavgm vavgm vddm 0 ota1_amp_ma
xcmfm x1pm  x1nm  vrepm vc1m  ib1m  vddm  0     ota1_cmfb1_ma

* milliamperes, compensation scaled with the currents
lfpc  opc   fbpc  1G
lfnc  onc   fbnc  1G
rfpc  fbpc  innc  1meg
rgpc  innc  0     1meg
rfnc  fbnc  inpc  1meg
rgnc  inpc  0     1meg
cacpc acp   inpc  1
cacnc acn   innc  1
xcipc opc   lpc   cap_cmim w=73u l=73u
xcspc lpc   0     cap_cmim w=36.5u l=36.5u
xcinc onc   lnc   cap_cmim w=73u l=73u
xcsnc lnc   0     cap_cmim w=36.5u l=36.5u
rlpc  lpc   0     1T
rlnc  lnc   0     1T
xwopc opc   0     cparasitic c=20f
xwonc onc   0     cparasitic c=20f
xampc inpc  innc  opc   onc   vcmo  ib1c  vc1c  x1pc  x1nc  vrepc vavgc vavgc vddc 0 ota1_amp_ma
+     cc=297u rzw=9u
xcmfc x1pc  x1nc  vrepc vc1c  ib1c  vddc  0     ota1_cmfb1_ma

.control
set noaskquit
op
let supply = -1e6*i(vdd)
let supplym = -1e6*i(vddm)
let supplyc = -1e6*i(vddc)
let power = supply*v(vdd)
let powerm = supplym*v(vddm)
let tail = 1e6*@n.xamp.xmt.nsg13_lv_pmos[ids]
let tailm = 1e6*@n.xampm.xmt.nsg13_lv_pmos[ids]
echo "tail currents: $&tail uA and $&tailm uA"
echo "scaled copies: $&supplym uA and $&supplyc uA"
set supply = "$&supply"
set supplym = "$&supplym"
set power = "$&power"
set powerm = "$&powerm"

* The first falling crossing of 0 dB is taken. A phase margin below zero
* means that the amplifier would oscillate in unity feedback.
ac dec 40 1 10g
let a = db(op-on)
let am = db(opm-onm)
let amc = db(opc-onc)
let pa = 180/pi*cph(op-on)
let pam = 180/pi*cph(opm-onm)
let pac = 180/pi*cph(opc-onc)
meas ac gain find a at=10
meas ac ugf when a=0 fall=1
meas ac ugfm when am=0 fall=1
meas ac ugfc when amc=0 fall=1
meas ac phase find pa when a=0 fall=1
meas ac phasem find pam when am=0 fall=1
meas ac phasec find pac when amc=0 fall=1
let gbw = ugf/1e6
let gbwm = ugfm/1e6
let gbwc = ugfc/1e6
let pm = 180+phase
let pmm = 180+phasem
let pmc = 180+phasec

echo "supply_ua = $supply"
echo "supply_ma_ua = $supplym"
echo "power_uw = $power"
echo "power_ma_uw = $powerm"
echo "gbw_mhz = $&gbw"
echo "pm_deg = $&pm"
echo "gbw_ma_mhz = $&gbwm"
echo "pm_ma_deg = $&pmm"
echo "gbw_ma_cc_mhz = $&gbwc"
echo "pm_ma_cc_deg = $&pmc"
.endc
.end
