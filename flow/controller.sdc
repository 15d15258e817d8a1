set period 20.0
set derate_pct 5

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# on-chip variation
set_timing_derate -early [expr {1.0 - $derate_pct / 100.0}]
set_timing_derate -late [expr {1.0 + $derate_pct / 100.0}]

# soc side
set inputs [get_ports {reset_n en we addr[*] din[*] sleep}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_input_delay -max [expr {0.2 * $period}] -clock clk $inputs
set_input_delay -min 0.0 -clock clk $inputs

# reset_n is asserted at any time and released through the synchroniser
set_false_path -from [get_ports reset_n]

# block loads
# gate width of the inputs each output drives, at the kit inv_1's 2.87 fF over 1.86 um
set per_um [expr {0.00287 / 1.86}]
set_load [expr {2.4 * $per_um}] [get_ports {a[*]}]
set_load [expr {0.9 * $per_um}] [get_ports wl_en]
set_load [expr {3.3 * $per_um}] [get_ports pre_n]
set_load [expr {2.4 * $per_um}] [get_ports wr]
set_load [expr {1.5 * $per_um}] [get_ports {d[*]}]
set_load [expr {0.9 * $per_um}] [get_ports sae_go]
set_load [expr {2.4 * $per_um}] [get_ports clamp]
set_load [expr {0.45 * $per_um}] [get_ports iso]

# the header's 18 um at 0.18 um length counts as its gate area, beside 32 bitline clamps
set_load [expr {(18.0 * 0.18 / 0.13 + 4.8) * $per_um}] [get_ports header_n]

# ready leaves the macro into a kit buffer and 10 fF, as dout does
set_load [expr {1.39 * $per_um + 0.010}] [get_ports ready]

# outputs launched on a rising edge are due 2 ns after it, within the read access budget,
# so they are timed against the falling edge; the falling edge's outputs have the next high phase
set_output_delay -max [expr {$period / 2.0 - 2.0}] -clock clk -clock_fall [all_outputs]
set_output_delay -min 0.0 -clock clk -clock_fall [all_outputs]
