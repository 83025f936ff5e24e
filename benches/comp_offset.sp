comp_offset: comparator input offset from a slow ramp up and down
* ==============================================================================
* comp_offset.sp       comparator offset, ramp up and down at 2.56 MHz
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
* Input ramp at vcmo
* ------------------------------------------------------------------------------
* -20 mV to +20 mV over 40 periods and back, 1 mV a decision

vcm   cm   0    {vdd/2}
vdif  dif  0    pwl(0 -20m 15.625u 20m 31.25u -20m)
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
* The kit cells stop the solver at clock edges without a small shunt capacitance
* on every node.

.options method=gear reltol=1e-4 cshunt=1e-15
* Each threshold is the ramp at the clock edge that made the first decision
* of the new sign. Offset is the mean of both, hysteresis their difference.

.control
save v(clk) v(q)
tran 1n 31.25u 0 2n
let vh  = vddc / 2
let period = 390.625e-9
let start  = 4.5e-9
meas tran q_up   when v(q)=$&vh rise=1
meas tran q_down when v(q)=$&vh fall=1 from=15.625e-6
let edge_up   = start + period*floor((q_up - start)/period)
let edge_down = start + period*floor((q_down - start)/period)
let x_up   = -20e-3 + 40e-3*edge_up/15.625e-6
let x_down = 20e-3 - 40e-3*(edge_down - 15.625e-6)/15.625e-6
let offset_mv = 1e3*(x_up + x_down)/2
let hysteresis_mv = 1e3*(x_up - x_down)
print offset_mv hysteresis_mv
.endc
.end
