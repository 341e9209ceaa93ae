current_design trim_reg

# serial clock
set clk_period 20.0
create_clock -name sck -period $clk_period [get_ports sck]
set_clock_uncertainty -setup 0.2 [get_clocks sck]
set_clock_uncertainty -hold 0.05 [get_clocks sck]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# derates
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [get_ports sdo]
# t0..t2 each reach 19 rtrim units, 9.3 to 10 fF a unit over a full swing, and about 60 fF of wire.
set_load 0.25 [get_ports {t0 t1 t2}]

# ports against sck
# The controller, and the channel ahead in a chain, change sdi, strobe and rst_n after the
# falling edge of sck; the register samples on the rising edge.
set inputs [get_ports {sdi strobe rst_n}]
set_input_delay -clock sck -clock_fall -max [expr {0.2 * $clk_period}] $inputs
set_input_delay -clock sck -clock_fall -min 0.0 $inputs
set outputs [get_ports {sdo t0 t1 t2}]
set_output_delay -clock sck -max [expr {0.2 * $clk_period}] $outputs
set_output_delay -clock sck -min 0.0 $outputs
