current_design kentri_logic

# Clocks
# fb is timed at its shortest period, 6.0 ns during acquisition at the fast corner
create_clock -name refclk -period 8.0 [get_ports refclk]
create_clock -name fb -period 6.0 [get_ports fb]
set_clock_uncertainty -setup 0.1 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# Derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [get_ports reg_rdata*]
set_load 0.020 [get_ports {sel* bank* cal fallback en}]

# Register interface
# A host on refclk drives and reads the port, so a quarter of the period is left to it at each end.
set register_inputs [get_ports {reg_addr* reg_wdata* reg_write}]
set_input_delay -max 2.0 -clock refclk $register_inputs
set_input_delay -min 0.5 -clock refclk $register_inputs
set_output_delay -max 2.0 -clock refclk [get_ports reg_rdata*]
set_output_delay -min 0.0 -clock refclk [get_ports reg_rdata*]

# Analog core controls
# en, bank and cal only change between calibration steps, and fallback pins V_B through a
# filter, so a quarter of their clock's period is kept for the wires into the core.
set_output_delay -max 2.0 -clock refclk [get_ports {en bank* cal}]
set_output_delay -min 0.0 -clock refclk [get_ports {en bank* cal}]
set_output_delay -max 2.0 -clock fb [get_ports fallback]
set_output_delay -min 0.0 -clock fb [get_ports fallback]

# The modulus counter takes sel at the reload edge that raises fb, so a new sel must settle
# just after fb's own edge at the port. We require it within half of the shortest fb period,
# which leaves the other 3 ns to the wires and the counter's sampling flops.
set_output_delay -max 3.0 -clock fb [get_ports sel*]
set_output_delay -min 0.0 -clock fb [get_ports sel*]

# Asynchronous reset
# rst_n only clears the two reset synchronisers, which then release each domain on its own
# edge, so it keeps a bound but no removal check.
set_input_delay 0.0 -clock refclk [get_ports rst_n]
set_max_delay 4.0 -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# Crossings between refclk and fb
# Every path between the domains ends on a two-flop synchroniser's first stage (request,
# acknowledge, the watchdog's Gray count and seen bit, the missing flag), on the lock
# detector's Gray sample of the fb count, on the settings bundle, or on a status read and cal.
# The bundle is held from the request's toggle until the fb side has taken it at least two fb
# cycles (12 ns) later, and a Gray count must reach its sampling flops within one period of
# the faster clock, so the data path alone is bounded at 4 ns and hold is not checked.
set_max_delay -ignore_clock_latency 4.0 -from [get_clocks refclk] -to [get_clocks fb]
set_max_delay -ignore_clock_latency 4.0 -from [get_clocks fb] -to [get_clocks refclk]
set_false_path -hold -from [get_clocks refclk] -to [get_clocks fb]
set_false_path -hold -from [get_clocks fb] -to [get_clocks refclk]
