# SISAL control logic through the stock OpenROAD flow for asap7
export PLATFORM          = asap7
export DESIGN_NAME       = sisal_logic

export VERILOG_FILES     = $(sort $(wildcard $(SISAL_ROOT)/rtl/*.sv))
export SDC_FILE          = $(SISAL_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang
export ABC_AREA          = 1

# synthesis at the slow corner, repair at both
export CORNER            = WC
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES    = $(BC_NLDM_LIB_FILES)

# about 240 um2 of cells
export CORE_UTILIZATION  = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.60

# A site of padding either side keeps the cells from abutting, so the pin access that global
# routing runs checks no pairs of neighbours, in a third of the time.
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

export SETUP_SLACK_MARGIN = 20
export HOLD_SLACK_MARGIN = 20

# The slack is wide at both clocks, so the timing-driven passes after placement are left out to
# save the router's time.
export GPL_TIMING_DRIVEN = 0
export SKIP_INCREMENTAL_REPAIR = 1
export SKIP_LAST_GASP    = 1

export OR_SEED           = 17

# Global routing has already found every pin's access points, so the detailed router reads them
# from the database instead of searching again, which saves about a tenth of the flow. This holds
# only while no cell changes between the two steps (no incremental repair, and asap7 has no
# antenna diode). The other arguments are the stock defaults.
export DETAILED_ROUTE_ARGS = -or_seed $(OR_SEED) -droute_end_iter 64 -verbose 1 -drc_report_iter_step 5 -no_pin_access
