# sram16x16_ctrl on sky130hd, for the stock OpenROAD-flow-scripts Makefile
export DESIGN_NAME = sram16x16_ctrl
export PLATFORM = sky130hd

export FLOW_DIR := $(dir $(lastword $(MAKEFILE_LIST)))
export VERILOG_FILES = $(abspath $(FLOW_DIR)/../rtl/sram16x16_ctrl.sv)
export SDC_FILE = $(abspath $(FLOW_DIR)/constraint.sdc)
export SYNTH_HDL_FRONTEND = slang
export ABC_CLOCK_PERIOD_IN_PS = 10000

# both Liberty corners, so that repair sees the slow setup and the fast hold
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_100C_1v95.lib

# floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.55
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.05

# No port buffers and no clock tree. The 23 clock sinks lie within 30 um and the host's clock buffer
# drives them, as it drives the inputs. A tree put 0.3 to 0.6 ns of latency on the registers but not
# on the clock gate, which broke the din_q bounds and took 53 hold cells, and its buffers and the port
# buffers added 1.5 pJ to a write. CTS is pointed at clk_g, which has no sinks here, so it builds nothing.
export DONT_BUFFER_PORTS = 1
export CTS_ARGS = -clk_nets clk_g
