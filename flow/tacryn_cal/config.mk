# config.mk: tacryn_cal (the start-up search) through the kit's stock OpenROAD flow, sky130hd, 50 MHz.
# Read by flow/tacryn_cal/run.sh, which gives the flow a work folder outside the flow's own tree.
export DESIGN_NAME = tacryn_cal
export PLATFORM    = sky130hd

export VERILOG_FILES = $(DESIGN_DIR)/../../rtl/tacryn_cal.sv
export SDC_FILE      = $(DESIGN_DIR)/constraint.sdc
# SystemVerilog (typedef enum, function return) read by the slang frontend built into yosys
export SYNTH_HDL_FRONTEND = slang

# About 80 cells: a fixed 70 um core holds them at low density and spans two met4 and two met5
# straps of the platform's power grid (pitch 27 um).
export DIE_AREA  = 0 0 80 80
export CORE_AREA = 5 5 75 75
export PLACE_DENSITY = 0.45

# The flow repairs the slow and the fast corner (supply 1.4-1.95 V, 0-85 C of the macro):
# ss 100 C 1.40 V for setup, ff -40 C 1.95 V for hold.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v40.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
# hold repaired to 100 ps beyond zero, setup to 200 ps
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.2
export TNS_END_PERCENT = 100

# two threads: other simulations share the machine
export NUM_CORES = 2
