comp_delay: comparator decision time, memory and power at 1 mV input
* ==============================================================================
* comp_delay.sp          comparator decision time and memory at 1 mV
* ==============================================================================

.csparam vddc = {vdd}

* ------------------------------------------------------------------------------
* Supplies and clock
* ------------------------------------------------------------------------------

vsup  vdd  0    {vdd}
vlog  vddl 0    {vdd}
vclk  clks 0    pulse(0 {vdd} 4n 1n 1n 189n 390.625n)
rclk  clks clk  100

* ------------------------------------------------------------------------------
* Input at vcmo, changed in each clock-low phase
* ------------------------------------------------------------------------------

* Decisions: -1 mV, +1 mV, -1 mV, then +0.4 V and -0.4 V for the full swing,
* then +1 mV, +0.4 V and -1 mV, so each 1 mV sign follows a full swing the
* other way.

* The second integrator output is modelled by 1 kohm and 1 pF on each side.
vcm   cm   0    {vdd/2}
vdif  dif  0    pwl(0 -1m 290n -1m 292n 1m 680.625n 1m 682.625n -1m
+                   1071.25n -1m 1073.25n 0.4 1461.875n 0.4 1463.875n -0.4
+                   1852.5n -0.4 1854.5n 1m 2243.125n 1m 2245.125n 0.4
+                   2633.75n 0.4 2635.75n -1m)
ep    sp   cm   dif 0  0.5
en    sn   cm   dif 0 -0.5
rinp  sp   inp  1k
rinn  sn   inn  1k
cinp  inp  0    1p
cinn  inn  0    1p

* ------------------------------------------------------------------------------
* Comparator and its kit-cell loads
* ------------------------------------------------------------------------------

xdut  inp  inn  clk  q  qb  vdd 0 comparator
xlq1  lq1  q    p2d  vddl 0 sg13g2_and2_1
xlq2  lq2  q    p2d  vddl 0 sg13g2_nor2b_1
xlq3  lq3  clk  q    cl   vddl 0 sg13g2_dfrbpq_1
xlqb  lqb  qb   vddl 0 sg13g2_inv_1
vp2d  p2d  0    0
vcl   cl   0    {vdd}

* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------

.control
save v(clk) v(q) i(vsup)
tran 0.1n 2950n
let vh  = vddc / 2
let vlo = vddc * 0.1
let vhi = vddc * 0.9
let t1  = 390.625e-9
let t2  = 781.25e-9
let t3  = 1171.875e-9

meas tran clk_r1 when v(clk)=$&vh rise=1 from=$&t1
meas tran q_r1   when v(q)=$&vhi  rise=1 from=$&t1
meas tran q_hi   find v(q) at=700e-9
meas tran clk_r2 when v(clk)=$&vh rise=1 from=$&t2
meas tran q_f2   when v(q)=$&vlo  fall=1 from=$&t2
meas tran q_lo   find v(q) at=1090e-9
meas tran q_hi3  find v(q) at=1480e-9
meas tran q_lo4  find v(q) at=1690e-9
meas tran i_avg  avg i(vsup) from=$&t1 to=$&t3

* memory cases, preset to the wrong level so that a failed measure is a miss
let q_mp = 0
let q_mn = vddc
meas tran q_mp   find v(q) at=2110e-9
meas tran q_mn   find v(q) at=2890e-9

let delay = vector(2)
let delay[0] = (q_r1 - clk_r1) * 1e9
let delay[1] = (q_f2 - clk_r2) * 1e9
let delay_ns = vecmax(delay)
let q_ok     = (q_hi gt vhi) * (q_lo lt vlo) * (q_hi3 gt vhi) * (q_lo4 lt vlo)
let power_uw = -i_avg * vddc * 1e6
let memory_ok = (q_mp gt vhi) * (q_mn lt vlo)
print delay_ns q_ok power_uw memory_ok
.endc
.end
