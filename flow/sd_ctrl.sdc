# ==============================================================================
# sd_ctrl.sdc          timing constraints of sd_ctrl
# ==============================================================================
# Times in ns, loads in pF.

current_design sd_ctrl

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------

set clk_period 390.625
create_clock -name clk -period $clk_period [get_ports clk]
set half_period [expr {$clk_period / 2}]

# ------------------------------------------------------------------------------
# Derate
# ------------------------------------------------------------------------------

set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late  -cell_delay -net_delay 1.05

# ------------------------------------------------------------------------------
# Comparator and clock-generator inputs
# ------------------------------------------------------------------------------
# Edges at 50%, from the schematic runs of clk_edges and comp_delay at typ,
# slow_hot, slow_cold and fast_cold, counted from the clock pin that clkgen
# shares. -max is the slowest corner and -min the fastest.
#
# q follows p1 rising by the comparator decision.
#   clk rise to p1 rise        8.63 slow_cold    4.41 fast_cold
#   decision, 1 mV (90/10%)    2.30 slow_cold
#   decision, 0.4 V            0.42 fast_cold
# The 0.4 V decision is the earliest that q can change, so it sets -min.
#
# p2d rises after the falling clock and falls after the rising one.
#   clk fall to p2d rise      10.93 slow_cold    5.56 fast_cold
#   clk rise to p2d fall       3.23 slow_cold    1.55 fast_cold

set_input_delay -clock clk -max 11.0 [get_ports q]
set_input_delay -clock clk -min 4.8  [get_ports q]

set p2d_rise_max 11.0
set_input_delay -clock clk -clock_fall -rise -max $p2d_rise_max [get_ports p2d]
set_input_delay -clock clk -clock_fall -rise -min 5.5 [get_ports p2d]
set_input_delay -clock clk -fall -max 3.3 -add_delay [get_ports p2d]
set_input_delay -clock clk -fall -min 1.5 -add_delay [get_ports p2d]

# 10-90% edges from the same runs; clk and rst_n come from the kit's input pad
set_input_transition -max 0.17 [get_ports q]
set_input_transition -min 0.09 [get_ports q]
set_input_transition -max 0.36 [get_ports p2d]
set_input_transition -min 0.14 [get_ports p2d]
set_input_transition 0.3 [get_ports {clk rst_n}]

# ------------------------------------------------------------------------------
# Reset
# ------------------------------------------------------------------------------
# rst_n comes asynchronously from its pad and reaches only the clear pins of
# the two synchroniser registers, which take its release on the clock. The
# other registers are cleared from the synchroniser's output, and those
# recovery and removal checks stay timed.
set_false_path -from [get_ports rst_n]

# ------------------------------------------------------------------------------
# Switch controls
# ------------------------------------------------------------------------------
# The DAC select must follow p2d within 20 ns, a tenth of the phase, so that
# the reference charge keeps the rest of it. The reset controls share the
# bound. Loads are the tgate gates in both integrators at 1.8 fF/um (the kit
# inverter's pin capacitance over its gate width) and 20 fF of wire.

set select_budget  20.0
set switch_out_max [expr {$half_period - $p2d_rise_max - $select_budget}]

set_output_delay -clock clk -max $switch_out_max \
    [get_ports {dac_hi dac_hi_b dac_lo dac_lo_b int_rst int_rst_b}]
set_output_delay -clock clk -min 0.0 \
    [get_ports {dac_hi dac_hi_b dac_lo dac_lo_b int_rst int_rst_b}]

# ------------------------------------------------------------------------------
# Releases before p1
# ------------------------------------------------------------------------------
# The DAC selects fall when p2d falls, and int_rst falls on the rising clock
# once the count is done. Both must be over before p1 rises in the same
# cycle, 4.41 ns after the rising clock at fast_cold (clk_edges), not by the
# next rising clock, so these edges are checked against the launching edge
# itself.

set p1_rise_min 4.41

set_output_delay -clock clk -max [expr {-$p1_rise_min}] -fall [get_ports {dac_hi dac_lo int_rst}]
set_output_delay -clock clk -max [expr {-$p1_rise_min}] -rise [get_ports {dac_hi_b dac_lo_b int_rst_b}]
set_multicycle_path -setup 0 -fall_from [get_ports p2d] -to [get_ports {dac_hi dac_hi_b dac_lo dac_lo_b}]
set_multicycle_path -setup 0 -fall_to [get_ports int_rst]
set_multicycle_path -setup 0 -rise_to [get_ports int_rst_b]

set_load 0.029 [get_ports {dac_hi dac_lo}]
set_load 0.036 [get_ports {dac_hi_b dac_lo_b}]
set_load 0.082 [get_ports int_rst]
set_load 0.102 [get_ports int_rst_b]

# ------------------------------------------------------------------------------
# Output pad
# ------------------------------------------------------------------------------
# dout drives the kit's 4 mA output pad (40 fF at c2p) through 10 fF of wire.
# The pad takes up to 9 ns into 10 pF at the slow corner, and the rest of
# the 50 ns goes to the board and the receiver's setup.

set_output_delay -clock clk -max 50.0 [get_ports dout]
set_output_delay -clock clk -min 0.0  [get_ports dout]
set_load 0.050 [get_ports dout]
