export DESIGN_NAME = hopvernier_trim
export PLATFORM = sky130hd

export VERILOG_FILES = $(DESIGN_DIR)/../rtl/hopvernier_trim.sv
export SDC_FILE = $(DESIGN_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Adders are left to ABC. The kit's adder map merged the beat sampler's
# rise and steady inputs into one half adder, too slow at the ring rate.
export ADDER_MAP_FILE =

# CORNERS
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Timed by trim_flow.sh after the route, not repaired by the flow. ss at
# -40 C is the coldest end of the temperature range, where the ring clocks'
# short low time meets the kit's longest minimum pulse.
export COLD_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

# TIMING REPAIR
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.05
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(DESIGN_DIR)/post_cts.tcl
export TRIM_SDC = $(SDC_FILE)

# RING-CLOCKED REGISTERS
# Every register with an active-high clear is clocked by the gated fs or ff
# or by the beat pulse. dfbbp needs 0.50 ns low at ss -40 C against 0.62 ns
# for dfrtp, and the flow's latch-map hook is the one place that applies a
# techmap after synthesis. The design has no latches, so the default latch
# map is unused.
override export LATCH_MAP_FILE = $(DESIGN_DIR)/ring_flops.v
