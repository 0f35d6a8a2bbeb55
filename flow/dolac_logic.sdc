# ----------------------------------------------------------------------------
# dolac_logic.sdc  timing constraints of the DOLAC control logic
# ----------------------------------------------------------------------------

# ============================================================================
# Clocks
# ============================================================================

# ref/4 and fb/4, both 125 MHz and asynchronous to each other
create_clock -name clk   -period 8.0 [get_ports clk]
create_clock -name fbclk -period 8.0 [get_ports fbclk]

set_clock_uncertainty -setup 0.20 [all_clocks]
set_clock_uncertainty -hold  0.05 [all_clocks]

# ============================================================================
# Drive, load and derate
# ============================================================================

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late  1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late  1.05 -net_delay

# ============================================================================
# Register port
# ============================================================================

# A bus master on clk launches sel, we, addr and wdata and captures rdata.
# It gets 3 ns of the 8 ns period at each end, which leaves 2 ns for the
# read path from addr through the decode to rdata.
set register_inputs [get_ports {sel we addr[*] wdata[*]}]
set_input_delay  -clock clk -max 3.0 $register_inputs
set_input_delay  -clock clk -min 0.2 $register_inputs
set_output_delay -clock clk -max 3.0 [get_ports {rdata[*]}]
set_output_delay -clock clk -min 0.0 [get_ports {rdata[*]}]

# ============================================================================
# Analog side and status
# ============================================================================

# Registered controls and flags on clk. The analog blocks and the status
# reader are not clocked, so half the period is left for their wires.
set controls [get_ports {bias_en aac_en trim[*] band[*] cp_hold locked lol no_band no_clock}]
set_output_delay -clock clk -max 4.0 $controls
set_output_delay -clock clk -min 0.0 $controls

# ============================================================================
# Asynchronous inputs
# ============================================================================

# The amplitude flags, the phase window flag and the reset are asynchronous to
# both clocks. They are
# referred to clk only to start their paths, and each gets a 2 ns bound to its
# synchroniser or reset pins in place of a clocked check.
set asynchronous_inputs [get_ports {rst_n amp_lo amp_hi amp_set phase_wide}]
set_input_delay -clock clk 0.0 $asynchronous_inputs
set_max_delay 2.0 -ignore_clock_latency -from $asynchronous_inputs
set_false_path -hold -from $asynchronous_inputs

# ============================================================================
# Crossings between clk and fbclk
# ============================================================================

# The Gray count and the stop flag into clk, and the heartbeat into fbclk.
# The 2 ns bound keeps the skew between Gray bits far below the shortest
# fbclk period (4 ns at twice clk), so that each clk sample sees one change
# whole. The synchronisers take care of the rest, so no hold check.
set fbclk_to_clk [get_pins {counter.gray_meta*/D watchdog.stopped_meta*/D}]
set clk_to_fbclk [get_pins {watchdog.beat_meta*/D}]
set_max_delay 2.0 -ignore_clock_latency -from [get_clocks fbclk] -to $fbclk_to_clk
set_max_delay 2.0 -ignore_clock_latency -from [get_clocks clk]   -to $clk_to_fbclk
set_false_path -hold -from [get_clocks fbclk] -to $fbclk_to_clk
set_false_path -hold -from [get_clocks clk]   -to $clk_to_fbclk

# locked is cleared from fbclk by the watchdog while clk may be stopped, so
# its path from the stop flag is bounded like a crossing. The bound takes in
# the 4 ns output delay, which leaves the block the same 4 ns as on clk.
set_max_delay 8.0 -ignore_clock_latency -from [get_clocks fbclk] -to [get_ports locked]
set_false_path -hold -from [get_clocks fbclk] -to [get_ports locked]
