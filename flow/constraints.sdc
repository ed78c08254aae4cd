# ------------------------------------------------------------------------------
# constraints.sdc : timing constraints of the vt_ctrl logic
# ------------------------------------------------------------------------------

# ==============================================================================
# Clocks
# ==============================================================================

# div_out is never faster than 1.4 GHz / 8, because the MASH stays off until
# the band is chosen (the architecture, section 4).
create_clock -name clk_ref_i -period 20.0 [get_ports clk_ref_i]
create_clock -name clk_div_i -period 5.7  [get_ports clk_div_i]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

set_timing_derate -late  1.05
set_timing_derate -early 0.95

# ==============================================================================
# Ports
# ==============================================================================

set apb_inputs  [get_ports {psel_i penable_i pwrite_i paddr_i[*] pwdata_i[*]}]
set apb_outputs [get_ports {prdata_o[*] pready_o pslverr_o}]
set controls    [get_ports {en_o band_o[*] preset_o preset_sel_o[*] trim_o[*] \
                            icp_o[*] cal_o pump_en_o locked_o fail_o}]
set async_inputs [get_ports {rst_ni early_i}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# APB on the reference clock
set_input_delay  -clock clk_ref_i -max 6.0 $apb_inputs
set_input_delay  -clock clk_ref_i -min 1.0 $apb_inputs
set_output_delay -clock clk_ref_i -max 6.0 $apb_outputs
set_output_delay -clock clk_ref_i -min 0.0 $apb_outputs

# Analog controls
set_output_delay -clock clk_ref_i -max 10.0 $controls
set_output_delay -clock clk_ref_i -min 0.0  $controls

# The divider takes p up to 4 ns after div_out rises at the clk_div_i pin. The
# output delay counts from that pin, so the tree's latency is inside the 4 ns.
set_output_delay -clock clk_div_i -max 1.7 [get_ports {p_o[*]}]
set_output_delay -clock clk_div_i -min 0.0 [get_ports {p_o[*]}]

# Ramp registers load through their adders on every second div_out edge
# counted from the last command, so paths among them have two cycles.
set ramp_from [get_cells {u_ramp/ramp_word_q* u_ramp/ramp_step_q* u_ramp/ramp_target_q*}]
set ramp_to   [get_pins  {u_ramp/ramp_word_q*/D u_ramp/ramp_step_q*/D}]
set_multicycle_path 2 -setup -from $ramp_from -to $ramp_to
set_multicycle_path 1 -hold  -from $ramp_from -to $ramp_to

# ==============================================================================
# Crossings and asynchronous inputs
# ==============================================================================
# Each crossing keeps a bound on its path delay, with no clock groups, so that
# the Gray decode and the held word see less skew than one div_out period.

set gray_sync [get_pins {u_lock.u_gray_sync.first_q*/D}]
set ack_sync  [get_pins {u_seq.u_ack_sync.first_q*/D}]

# Request, held word and ramp flag into the div_out domain
set_max_delay 5.0 -ignore_clock_latency -from [get_clocks clk_ref_i] -to [get_clocks clk_div_i]
set_false_path -hold -from [get_clocks clk_ref_i] -to [get_clocks clk_div_i]

# Gray count of div_out edges into the reference domain
set_max_delay 5.0 -ignore_clock_latency -from [get_clocks clk_div_i] -to $gray_sync
set_false_path -hold -from [get_clocks clk_div_i] -to $gray_sync

# Acknowledge of the handshake
set_max_delay 10.0 -ignore_clock_latency -from [get_clocks clk_div_i] -to $ack_sync
set_false_path -hold -from [get_clocks clk_div_i] -to $ack_sync

# Reset reaches the reset synchronisers of both domains, and early the
# two-stage synchroniser on the reference clock. Both are asynchronous.
set_input_delay -clock clk_ref_i 0.0 $async_inputs
set_max_delay 5.0 -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs
