export CAM_CTRL_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export DESIGN_NAME = cam_ctrl
export PLATFORM = sky130hd
export VERILOG_FILES = $(CAM_CTRL_ROOT)/rtl/cam_ctrl.sv
export SDC_FILE = $(CAM_CTRL_ROOT)/flow/constraint.sdc

# the platform's map turns OPENROAD_CLKGATE into sky130_fd_sc_hd__dlclkp_1 only with this define
export VERILOG_DEFINES = -DOPENROAD_CLKGATE

# slow and fast corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib

# synthesis
# the area script maps the logic behind rflag into nand gates. the speed script gave an or3 and
# a mux2 there, 0.9 ns slower at ss, and rflag arrives late in the cycle.
export ABC_AREA = 1

# floorplan
export DIE_AREA = 0 0 80 80
export CORE_AREA = 5.52 5.44 74.52 73.44
export PLACE_DENSITY = 0.5

# port buffers
# buffer_ports picks a delay cell by default, which would slow req. The outputs drive the core
# beside the block directly, so only the inputs are buffered. A buffer on req alone drew as much
# charge in a search as the rest of the logic.
export BUFFER_PORTS_ARGS = -inputs -buffer_cell sky130_fd_sc_hd__buf_4

# timing repair
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN = 0.1

# clock tree
# Only the gated register clock gets a tree. The root drives three pins (the register clock gate,
# the request latch and the request gate). The inferred tree of clkbuf_16, with chains of delay
# buffers that balance the gated branch against the root and with dummy loads, switches in every
# cycle and outweighs the registers that it serves.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -clk_nets regs_clk -buf_list sky130_fd_sc_hd__clkbuf_4 \
  -no_insertion_delay -dont_use_dummy_load

# repair after the tree, with the port budgets following it
export SKIP_CTS_REPAIR_TIMING = 1
export CAM_CTRL_SDC = $(SDC_FILE)
export POST_CTS_TCL = $(CAM_CTRL_ROOT)/flow/cts.tcl
