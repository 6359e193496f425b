export DESIGN_NAME = khuphase_ctrl
export DESIGN_NICKNAME = khuphase_ctrl
export PLATFORM = sky130hd

FLOW_SOURCE := $(abspath $(dir $(DESIGN_CONFIG)))
# the kit's clock-gate cell in place of the behavioural gate of rtl/
export VERILOG_FILES = $(abspath $(FLOW_SOURCE)/../rtl/khuphase_ctrl.sv) $(FLOW_SOURCE)/khuphase_clock_gate.v
export SDC_FILE = $(FLOW_SOURCE)/khuphase_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# slow and fast corners, both repaired
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.55

# timing repair
export SETUP_SLACK_MARGIN = 0.2
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# Small clock buffers, and no delay buffers or dummy loads. The default tree of clkbuf_16 with latency
# balancing drew two thirds of the logic power at 12 MHz, and its delay buffers put the strobe gates'
# clock well behind their enables.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -buf_list "sky130_fd_sc_hd__clkbuf_2 sky130_fd_sc_hd__clkbuf_4" -no_insertion_delay -dont_use_dummy_load
