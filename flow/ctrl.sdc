#-------------------------------------------------------------------------------
# ctrl.sdc  Control register timing, 3-wire port at 100 MHz
#-------------------------------------------------------------------------------
current_design ctrl

# Clock
# sclk comes from the host with sdata and sen, so the port delays count from
# sclk at its pin and the tree's insertion delay is real delay at capture.
# Setup uncertainty covers 0.2 ns of host clock jitter.
set clk_period 10.0
create_clock -name sclk -period $clk_period [get_ports sclk]
set_clock_uncertainty -setup 0.2  [get_clocks sclk]
set_clock_uncertainty -hold  0.05 [get_clocks sclk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks sclk]
}

# Drive and load
# The port is driven from the chip's digital side, about a buf_4 each.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
# en switches 117 um of gate in bias_iq (about 1.45 fF/um, the kit's inv_1)
# and about 200 um of wire, 200 fF. div_rst reaches 22 um of gate in bias_iq,
# lo_divider and lo_phase over about 300 um of wire, 80 fF.
set_load 0.20 [get_ports en]
set_load 0.08 [get_ports div_rst]

# Inputs
# The host launches sdata and sen on sclk's falling edge, half a period
# ahead of the rising edge that takes them. Its clock to output and the
# skew of the lines against sclk on the board take 0 to 2.0 ns, and a
# 45/55 duty cycle moves the falling edge 0.5 ns either way. That leaves
# the register 2.5 ns from pin to flip-flop at setup.
set host_max 2.0
set host_min 0.0
set duty     0.5
set inputs [get_ports {sdata sen rst_n}]
set_input_delay -clock sclk -clock_fall -max [expr {$host_max + $duty}] $inputs
set_input_delay -clock sclk -clock_fall -min [expr {$host_min - $duty}] $inputs

# sen low clears the bit counter and shift register asynchronously, through
# rst_n & sen on their reset pins. The clear itself needs no timing: the
# host drops sen half a period after the last rising edge, and what it
# clears is the ended frame. Its release (sen rising, with sclk low) is
# timed by the input delay above as recovery before the frame's first
# rising edge and removal after the last edge of the frame before.
# rst_n is asynchronous to sclk. Its assertion needs no timing. The host
# releases it like sen, from sclk's falling edge or with sclk stopped, so
# its release is held to recovery and removal at every flip-flop it resets.

# Outputs
# en and div_rst feed the bias enables and the divider's hold, which have
# no clock. Both must be settled when the host drops sen, half a period
# after the eighth rising edge, since the power-up sequence counts from
# there. They hold nothing, so the hold bound is zero.
set outputs [get_ports {en div_rst}]
set_output_delay -clock sclk -max [expr {$clk_period / 2.0}] $outputs
set_output_delay -clock sclk -min 0.0 $outputs

# Derate: 5% early and late on cells and nets, as sign-off times it
set_timing_derate -early 0.95
set_timing_derate -late  1.05
