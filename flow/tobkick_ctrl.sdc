# ---------------------------------------------------------------------------
# tobkick_ctrl.sdc : clocks and port bounds of the sequencer
# ---------------------------------------------------------------------------
current_design tobkick_ctrl

# ---------------------------------------------------------------------------
# Clocks
# ---------------------------------------------------------------------------
# CHIRP reaches 83 MHz at ff, -40 C, and the slicer clock is timed at
# twice its 24 MHz because runt pulses after release come closer than a
# crystal period.
create_clock -name chirp  -period 10.0 [get_ports clk]
create_clock -name slicer -period 20.0 [get_ports xclk]
set_clock_uncertainty 0.2 [all_clocks]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# ---------------------------------------------------------------------------
# Derate
# ---------------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---------------------------------------------------------------------------
# Ports
# ---------------------------------------------------------------------------
set async_inputs [get_ports {en bias_ok nsel[*] boost_en qual boost_on}]
set chirp_outputs [get_ports {code[*] ring_en drive_en done}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]
set_load 0.01 [all_outputs]

# EN and BIAS_OK reset every register and gate RING_EN, NSEL and BOOST_EN
# pass latches that are open only while the reset is asserted, and QUAL and
# BOOST_ON each enter a two-flop synchroniser. None has a clock, so each is
# bounded to half a CHIRP period and has no hold check.
set_max_delay 5.0 -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs

# The NSEL and BOOST_EN latches are gated by the reset and have no clock,
# so their outputs are bounded to half a CHIRP period from the release. The
# first CHIRP rise and the first slicer rise that acts on BOOST_EN come
# later than that.
set config_latches [get_cells {nsel_held* boost_en_held*}]
set_max_delay 5.0 -ignore_clock_latency -from $config_latches
set_false_path -hold -from $config_latches

# The bank code, the enables and done drive the ring and the core with no
# clock of their own, so they are bounded to half a CHIRP period.
set_max_delay 5.0 -ignore_clock_latency -to $chirp_outputs
set_false_path -hold -to $chirp_outputs

# READY drives the enable of the kit clock gate on the slicer clock. It is
# launched on the fall and must settle before the rise, where the gate's
# latch closes.
set_output_delay -max 2.0 -clock slicer [get_ports ready]
set_output_delay -min 0.0 -clock slicer [get_ports ready]

# BOOST switches the boost amplifier, which has no clock, so it is bounded
# like the chirp outputs.
set_max_delay 5.0 -ignore_clock_latency -to [get_ports boost]
set_false_path -hold -to [get_ports boost]

# done enters the slicer domain through two flops.
set_max_delay 5.0 -ignore_clock_latency -from [get_clocks chirp] -to [get_clocks slicer]
set_false_path -hold -from [get_clocks chirp] -to [get_clocks slicer]
