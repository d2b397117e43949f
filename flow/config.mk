export DESIGN_NAME = cunis_cal
export PLATFORM = sky130hd

export CUNIS_FLOW = $(abspath $(dir $(DESIGN_CONFIG)))
export VERILOG_FILES = $(CUNIS_FLOW)/../rtl/cunis_cal.sv
export SDC_FILE = $(CUNIS_FLOW)/constraint.sdc

# SDC_FILE is unset by the time the tree is built, so the post-CTS step finds the SDC here
export CUNIS_SDC = $(SDC_FILE)

# The SDC is in ns, and ABC takes ps
export ABC_CLOCK_PERIOD_IN_PS = 100000

# CORNERS
# The IP runs from 1.62 to 1.98 V and -40 to 85 C. At 1.60 V the kit's cells are slower cold than
# hot (by 8% in the median cell), so the slow corner is ss at -40 C rather than at 100 C. The fast
# corner is ff at -40 C and 1.95 V, the fastest Liberty of the kit. It lies 30 mV short of the top
# supply, and the hold margin below covers that gap.
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.55

# TIMING REPAIR
# Port delays follow the built clock tree, so repair after the tree runs in post_cts.tcl
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(CUNIS_FLOW)/post_cts.tcl
export POST_FINAL_REPORT_TCL = $(CUNIS_FLOW)/corner_checks.tcl
