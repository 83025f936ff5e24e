* ==============================================================================
* ota1.spice          first-integrator class-AB Miller OTA
* ==============================================================================

* The two common-mode loops close here, at vc1 and vavg, so that a testbench
* can break each of them with a probe between the sub-blocks.

.subckt ota1 inp inn outp outn vcmo ib1 vdd vss
xamp  inp inn outp outn vcmo ib1 vc1 x1p x1n vrep vavg vavg vdd vss ota1_amp
xcmfb x1p x1n vrep vc1 ib1 vdd vss ota1_cmfb1
.ends ota1
