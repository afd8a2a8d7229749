# ----------------------------------------------------------------------------
# trim_sar.sdc  trim controller constraints at 20 MHz
# ----------------------------------------------------------------------------
source /opt/signoff/sdc.tcl

# ============================================================================
# Clock
# ============================================================================
create_clock -name CLK -period 50.0 [get_ports CLK]
set_clock_uncertainty -setup 0.2  [get_clocks CLK]
set_clock_uncertainty -hold  0.05 [get_clocks CLK]

# ============================================================================
# Derates
# ============================================================================
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ============================================================================
# Drive and load
# ============================================================================
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# ============================================================================
# Port delays
# ============================================================================
# Before the tree is built the delays count from the clock source. Once
# ::clock_tree_built is set they count from the register nearest the mean
# clock arrival, so the budgets follow the tree.
set outside [at_mean_arrival CLK]

# START and RST_N are launched by the digital core on the same clock, and
# the outputs are captured there. A fifth of the period is left outside.
set_input_delay  {*}$outside -max 10.0 [get_ports {START RST_N}]
set_input_delay  {*}$outside -min 0.5  [get_ports {START RST_N}]
set_output_delay {*}$outside -max 10.0 [all_outputs]
set_output_delay {*}$outside -min 0.0  [all_outputs]

# ============================================================================
# Asynchronous input
# ============================================================================
# DOUT comes from the discriminator with no relation to CLK and enters the
# two-flop synchroniser. Its input delay only makes the port a startpoint.
# The bound on the wire into the first stage replaces the setup check, and
# there is no hold check.
set_input_delay 0.0 -clock CLK [get_ports DOUT]
set_max_delay 2.0 -ignore_clock_latency -from [get_ports DOUT]
set_false_path -hold -from [get_ports DOUT]
