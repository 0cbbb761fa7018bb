# ==============================================================================
# config.mk    ORFS configuration of the controller
# ==============================================================================
# PELMDLL_ROOT, the project's root, and PELMDLL_RTL, the sources listed by
# rtl/rtl.mk, are exported by benches/flow.sh.

export DESIGN_NAME        = pelmdll_ctrl
export DESIGN_NICKNAME    = pelmdll_ctrl
export PLATFORM           = asap7
export ASAP7_USE_VT       = LVT

# ---- Sources and constraints --------------------------------------------------

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(addprefix $(PELMDLL_ROOT)/, $(PELMDLL_RTL))
export SDC_FILE           = $(PELMDLL_ROOT)/flow/pelmdll_ctrl.sdc

# SDC_FILE is unset when POST_CTS_TCL runs, so the hook reads this copy
export PELMDLL_SDC        = $(SDC_FILE)

# ---- Corners ------------------------------------------------------------------

# Synthesis maps to the slow corner; repair sees slow and fast at once.
export CORNER             = WC
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES     = $(BC_NLDM_LIB_FILES)
export SETUP_SLACK_MARGIN = 30
export HOLD_SLACK_MARGIN  = 20

# ---- Floorplan and placement ----------------------------------------------------

export CORE_UTILIZATION   = 35
export CORE_ASPECT_RATIO  = 1
export CORE_MARGIN        = 2
export PLACE_DENSITY      = 0.45

# ---- Clock tree -----------------------------------------------------------------

# The stock repair after the tree times one corner, so the hook repairs both.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL       = $(PELMDLL_ROOT)/flow/post_cts.tcl

# ---- Routing and finish -----------------------------------------------------------

export SKIP_LAST_GASP     = 1
