ota1_offset: OTA1 input offset in a closed DC loop
* ==============================================================================
* ota1_offset.sp          OTA1 input offset, one mismatch sample a run
* ==============================================================================

* ------------------------------------------------------------------------------
* Supply
* ------------------------------------------------------------------------------

vdd   vdd   0     {vdd}

* ------------------------------------------------------------------------------
* DC feedback
* ------------------------------------------------------------------------------
* A 1:2 divider from each output to the opposite input puts the input common
* mode at vcmo/2. The divider is ideal so that it adds no mismatch of its own.
* The loop gives v(inp) - v(inn) = -vos (within 2/A), so vos is the
* differential input that nulls the output.

rfp   op    inn   1meg
rgp   inn   0     1meg
rfn   on    inp   1meg
rgn   inp   0     1meg

* charge-transfer load
xcip  op    lp    cap_cmim w=73u l=73u
xcsp  lp    0     cap_cmim w=36.5u l=36.5u
xcin  on    ln    cap_cmim w=73u l=73u
xcsn  ln    0     cap_cmim w=36.5u l=36.5u
rlp   lp    0     1T
rln   ln    0     1T

xdut  inp   inn   op   on   vcmo ib1 vdd 0 ota1

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------
* The bias block comes after xdut, because mismatch is drawn in netlist order
* and OTA1's draws should not depend on the blocks around it. The bias block
* draws its own mismatch as well.

iib   vdd   ibias 10u
rib   vdd   ibias 100meg
xcib  ibias 0     cparasitic c=1p
xbias ibias vcmo  vcmi  ib1   ib2   vdd   0     bias

* ib2 into OTA2's bias diode
xmb2  ib2   ib2   vdd   vdd   sg13_lv_pmos w=40u l=1u ng=8

.control
set noaskquit
op
let vos = -1e3*(v(inp)-v(inn))
let y = 1e3*(v(op)-v(on))
echo "output difference: $&y mV"
echo "vos_mv = $&vos"
.endc
.end
