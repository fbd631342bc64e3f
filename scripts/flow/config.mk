FLOW_DIR := $(patsubst %/,%,$(dir $(DESIGN_CONFIG)))

export DESIGN_NAME = kisbal_seq
export PLATFORM = sky130hd

export VERILOG_FILES = $(FLOW_DIR)/../../rtl/kisbal_seq.sv
export SDC_FILE = $(FLOW_DIR)/kisbal_seq.sdc

# timing corners
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export DIE_AREA = 0 0 40 40
export CORE_AREA = 4 4 36 36

# the clk branch of the tree keeps switching in power-down, where its current
# counts against the standby limit, so the tree is built of the smallest clock
# buffers with no latency balancing or dummy loads
export CTS_ARGS = -repair_clock_nets -buf_list sky130_fd_sc_hd__clkbuf_1 \
	-no_insertion_delay -dont_use_dummy_load

# the en gates drive the pins themselves, because their level during the
# supply ramp is what keeps the outputs low
export DONT_BUFFER_PORTS = 1

export OR_SEED = 1
