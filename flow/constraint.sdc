current_design hopvernier_trim

# CLOCKS
create_clock -name clk_ref -period 20.0 [get_ports clk_ref]

# fs is timed at the fastest trial period, the first trial (code 16) at the
# fast corner, which measured 1.457 ns at the least over mismatch.
create_clock -name fs -period 1.40 [get_ports fs]

# RIPPLE COUNTER CLOCKS
# Every stage output is its own clock of twice the period of the stage below.
# Stages 1 to 7 toggle on the falling edge of the stage below, and the falling
# edge of count[7] sets the overflow flag. The stage clocks are created only
# once the tree is built, because OpenROAD crashed in the path report after
# clock tree synthesis when they existed before.
set ring_clocks [list fs]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  create_generated_clock -name count0 -master_clock fs \
    -source [get_pins {count[0]$_DFF_PP0_/CLK}] -divide_by 2 \
    [get_pins {count[0]$_DFF_PP0_/Q}]
  lappend ring_clocks count0

  for {set stage 1} {$stage < 8} {incr stage} {
    set flop "count\[$stage\]\$_DFF_NP0_"
    create_generated_clock -name count$stage -master_clock count[expr {$stage - 1}] \
      -source [get_pins $flop/CLK_N] -edges {2 4 6} \
      [get_pins $flop/Q]
    lappend ring_clocks count$stage
  }

  set_propagated_clock [all_clocks]
}

# CROSSINGS
# clk_ref reads the count and the overflow flag two cycles after cal falls,
# when the ring has stopped, and count_clear only changes while the ring is
# stopped, so no path between clk_ref and the ring clocks is timed.
set_clock_groups -asynchronous -name ring_crossing \
  -group [get_clocks clk_ref] -group [get_clocks $ring_clocks]

# PORTS
# rst_n is asynchronous and gets no input delay. Its release passes a
# two-stage synchroniser, and the other registers hold their reset values
# until the synchroniser output rises. The outputs drive the analog blocks and
# the done pin, which sample nothing on clk_ref, so they get a load but no
# output delay.
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs]
set_load 0.010 [all_outputs]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
