current_design hopvernier_trim

# CLOCKS
create_clock -name clk_ref -period 20.0 [get_ports clk_ref]

# fs is timed at the fastest trial period, the first trial (code 16) at the
# fast corner, which measured 1.457 ns at the least over mismatch.
# ff runs only in the step search, after the period trim, where Tf is at
# least about 1.75 ns over corners and mismatch. It is timed at the fs
# clock's period all the same.
#
# Both ring outputs are high for a little less than half a period.
# ring_waveform holds each ring's period and high time in ns, measured at
# vdd/2 on the drawn core with both rings running at the corner's trimmed
# codes (cycles 3 to 18), fs and ff each loaded by a kit clock buffer.
# Setup and hold are timed at 1.40 ns with the measured share of the
# period high, and trim_sta.tcl checks pulse widths on the measured
# waveform itself. Each Liberty corner takes the analog corner that bounds
# it: ss_cold for ss 100 C 1.60 V and ss -40 C 1.60 V, whose process and
# supply it shares, and ff_hot, whose high times are the shortest of the
# three corners, for ff -40 C 1.95 V. The flow itself repairs with the slow
# corner's waveform.
set ring_waveform [dict create \
  slow {fs {2.000 0.835} ff {1.899 0.817}} \
  cold {fs {2.000 0.835} ff {1.899 0.817}} \
  fast {fs {2.011 0.824} ff {1.909 0.793}}]
set ring_corner slow
if {[info exists ::env(TRIM_CORNER)]} {
  set ring_corner $::env(TRIM_CORNER)
}
foreach ring {fs ff} {
  lassign [dict get $ring_waveform $ring_corner $ring] period high
  create_clock -name $ring -period 1.40 -waveform [list 0 [expr {1.40 * $high / $period}]] [get_ports $ring]
}

# RIPPLE COUNTER CLOCKS
# Every ripple stage output is its own clock of twice the period of the
# stage below. The first stage of each counter toggles on a rising edge and
# the later ones on the falling edge of the stage below, and the falling
# edge of the top stage of the period and cycle counters sets its overflow
# flag. The first stages of the cycle and tail counters are held clear
# until their start, and the delayed beat pulse (first) rises at most every
# fourth ff cycle, but each is timed as the fastest clock it could be. The
# stage clocks are created only once the tree is built, because OpenROAD
# crashed in the path report after clock tree synthesis when they existed
# before.
set ring_clocks [list fs]
set beat_clocks [list ff]
set tally_clocks [list]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  create_generated_clock -name tick -master_clock ff \
    -source [get_pins {first$_DFF_PP0_/CLK}] -divide_by 2 \
    [get_pins {first$_DFF_PP0_/Q}]
  lappend tally_clocks tick

  foreach {counter master stages group} {
    count fs 8 ring_clocks
    cycles ff 8 beat_clocks
    tail ff 4 beat_clocks
    beats tick 4 tally_clocks
  } {
    set first "$counter\[0\]\$_DFF_PP0_"
    create_generated_clock -name ${counter}0 -master_clock $master \
      -source [get_pins $first/CLK] -divide_by 2 \
      [get_pins $first/Q]
    lappend $group ${counter}0

    for {set stage 1} {$stage < $stages} {incr stage} {
      set flop "$counter\[$stage\]\$_DFF_NP0_"
      create_generated_clock -name $counter$stage -master_clock $counter[expr {$stage - 1}] \
        -source [get_pins $flop/CLK_N] -edges {2 4 6} \
        [get_pins $flop/Q]
      lappend $group $counter$stage
    }
  }

  set_propagated_clock [all_clocks]
}

# CLOCK GATES
# fs and ff reach the registers only through the kit clock gates fs_gate and
# ff_gate, so both clocks propagate through them. Each gate's enable is NOT
# done, launched by clk_ref, and done changes only while both rings are
# stopped, so the gates' enable checks fall under the clock groups below and
# are not timed.

# CROSSINGS
# clk_ref reads the count and the overflow flag two cycles after cal falls,
# when the ring has stopped, and count_clear only changes while the ring is
# stopped, so no path between clk_ref and the ring clocks is timed.
set_clock_groups -asynchronous -name ring_crossing \
  -group [get_clocks clk_ref] -group [get_clocks $ring_clocks]

# finished reaches clk_ref through a two-flop synchroniser. clk_ref reads
# the cycle and tail counts and the overflow flag three cycles after the
# rings have stopped, and beat_clear changes only while both rings are
# stopped, so no other path between clk_ref and the ff clocks is timed.
set_clock_groups -asynchronous -name beat_crossing \
  -group [get_clocks clk_ref] -group [get_clocks [concat $beat_clocks $tally_clocks]]

# The gated fs is sampled on the gated ff through a two-flop synchroniser,
# the beat sampler, and no other path joins the fs and the ff clocks.
set_clock_groups -asynchronous -name beat_sampler \
  -group [get_clocks $ring_clocks] -group [get_clocks [concat $beat_clocks $tally_clocks]]

# armed samples the beat counter on ff. The counter settles within a few
# nanoseconds of a beat, and armed is used only at the next beat, at least
# four ff cycles later behind the lockout, so the sample needs no timing.
if {[llength $tally_clocks] > 0} {
  set_clock_groups -asynchronous -name beat_tally \
    -group [get_clocks $beat_clocks] -group [get_clocks $tally_clocks]
}

# STICKY FLAGS
# started and finished only rise on ff. They fall only through beat_clear,
# while both rings are stopped, so no clocked fall of either is timed.
set_false_path -fall_through [get_pins {started$_DFF_PP0_/Q finished$_DFF_PP0_/Q}]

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
