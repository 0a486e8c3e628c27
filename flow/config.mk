# Clock generator, sky130hd

export DESIGN_NAME = clkgen
export PLATFORM = sky130hd

export FLOW_DIR := $(patsubst %/,%,$(dir $(DESIGN_CONFIG)))
export VERILOG_FILES = $(FLOW_DIR)/../rtl/clkgen.sv
export SDC_FILE = $(FLOW_DIR)/clkgen.sdc

# Liberty of the two timing corners
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan: five rows, short wires
export DIE_AREA = 0 0 25.3 19.04
export CORE_AREA = 2.76 2.72 22.54 16.32
export PLACE_DENSITY = 0.70

# Power grid: met1 rails, vdd and vss pins on met4
export PDN_TCL = $(FLOW_DIR)/pdn.tcl
export PWR_NETS_VOLTAGES = vdd 1.8
export GND_NETS_VOLTAGES = vss 0.0

# Route signals on met1 to met3, below the met4 power pins. The platform's
# clock layers must lie inside that range, though the block has no clock.
export MIN_CLK_ROUTING_LAYER = met1
export MAX_ROUTING_LAYER = met3

# Keep the netlist as written
# LVS matches the block against blocks/clkgen.spice cell for cell, so nothing
# may be buffered, resized or added: no ties, antenna diodes or decaps.
export PRE_FLOORPLAN_TCL = $(FLOW_DIR)/keep.tcl
export REMOVE_ABC_BUFFERS = 1
export SKIP_REPAIR_TIE_FANOUT = 1
export DONT_BUFFER_PORTS = 1
export GPL_TIMING_DRIVEN = 0
export SKIP_CTS_REPAIR_TIMING = 1
export SKIP_INCREMENTAL_REPAIR = 1
export SKIP_ANTENNA_REPAIR = 1
export SKIP_ANTENNA_REPAIR_POST_DRT = 1
export RECOVER_POWER = 0
# fillers without devices
export FILL_CELLS = sky130_fd_sc_hd__fill_1 sky130_fd_sc_hd__fill_2 sky130_fd_sc_hd__fill_4 sky130_fd_sc_hd__fill_8

# Draw the pins in metal for LVS
export PRE_FINAL_REPORT_TCL = $(FLOW_DIR)/pins.tcl
