* ==============================================================================
* clkboost.spice       boosted drive of the input switch gates
* ==============================================================================

* gn follows p1d from 0 to vdd and gp follows p1db from vdd to 0. About 3 ns
* later, once both have reached their rails and their pull paths have opened,
* a capacitor step of vdd pushes gn up and gp down by about 0.15 vdd, which
* keeps every device within the kit's 1.6 V limits at 1.32 V. The step is
* taken back as p1d falls, while the pull-down of gn and the pull-up of gp
* turn on. The step sizes follow from the two cap_cmim of each node, so the
* switch gates and wiring (about 100 fF a node) move them by a few percent.
.subckt clkboost p1d p1db gn gp vdd vss

* boost timing, after both gates have reached their rails
xrd  p1d  dn   vss rppd w=0.5u l=56u                      $ 29 kohm
xcd  dn   vss  cap_cmim w=10u l=10u                       $ 150 fF, 3 ns to half the rail
xd1  dn   d1   vdd vss clkboost_inv wn=0.5u wp=1u         $ slow input, small crossbar
xd2  d1   d2   vdd vss clkboost_inv wn=0.5u wp=1u         $ restores the edge
xsa  ys   p1d  d2  vdd vss clkboost_nand                  $ low from d2 rising to p1d falling
xsb  ys   xs   vdd vss clkboost_inv wn=2u wp=4u           $ rising step of gn
xsc  ys   yb   vdd vss clkboost_inv wn=1u wp=2u           $ taper
xsd  yb   ys2  vdd vss clkboost_inv wn=4u wp=8u           $ falling step of gp

* gn, the NMOS gates
xnd  gn   p1db vss vss sg13_lv_nmos w=4u  l=0.13u         $ turns the switches off within 1 ns
xna  na   p1db vdd vdd sg13_lv_pmos w=16u l=0.13u         $ series pair to vdd, 0.3 ns
xnb  gn   xs   na  vdd sg13_lv_pmos w=16u l=0.13u         $ opens as the step comes
xnc  gn   xs   cap_cmim w=6.3u  l=6.3u                    $ 60 fF step
xnf  gn   vss  cap_cmim w=12.4u l=12.4u                   $ 230 fF, sets the step with xnc

* gp, the PMOS gates
xpu  gp   p1d  vdd vdd sg13_lv_pmos w=8u  l=0.13u         $ turns the switches off within 1 ns
xpa  pa   p1d  vss vss sg13_lv_nmos w=8u  l=0.13u         $ series pair to vss, 0.3 ns
xpb  gp   ys2  pa  vss sg13_lv_nmos w=8u  l=0.13u         $ opens as the step comes
xpc  gp   ys2  cap_cmim w=6.8u  l=6.8u                    $ 70 fF step
xpf  gp   vss  cap_cmim w=13.3u l=13.3u                   $ 265 fF, sets the step with xpc
.ends clkboost

* ------------------------------------------------------------------------------
* Gates
* ------------------------------------------------------------------------------

.subckt clkboost_nand y a b vdd vss
xna  y    a    s   vss sg13_lv_nmos w=1u  l=0.13u         $ series pull-down
xnb  s    b    vss vss sg13_lv_nmos w=1u  l=0.13u         $ series pull-down
xpa  y    a    vdd vdd sg13_lv_pmos w=1u  l=0.13u         $ parallel pull-up
xpb  y    b    vdd vdd sg13_lv_pmos w=1u  l=0.13u         $ parallel pull-up
.ends clkboost_nand

.subckt clkboost_inv a y vdd vss wn=0.5u wp=1u
xmn  y    a    vss vss sg13_lv_nmos w={wn} l=0.13u
xmp  y    a    vdd vdd sg13_lv_pmos w={wp} l=0.13u
.ends clkboost_inv
