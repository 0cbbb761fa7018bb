# ==============================================================================
# rtl.mk    Lint and synthesis of the controller
# ==============================================================================

# The fragment can be included more than once, from the top Makefile and from
# other fragments, and never takes the default goal of the file including it.
ifndef RTL_MK_INCLUDED
RTL_MK_INCLUDED := 1

rtl_default_goal := $(.DEFAULT_GOAL)

RTL_SOURCES = rtl/pelmdll_sync.sv \
              rtl/pelmdll_reset_sync.sv \
              rtl/pelmdll_gray_counter.sv \
              rtl/pelmdll_watchdog.sv \
              rtl/pelmdll_lock_detect.sv \
              rtl/pelmdll_band_search.sv \
              rtl/pelmdll_regs.sv \
              rtl/pelmdll_sequencer.sv \
              rtl/pelmdll_ctrl.sv
RTL_TOP     = pelmdll_ctrl
RTL_BUILD   = build/rtl

.PHONY: lint synth rtl_sources

lint:
	verilator --lint-only -Wall --top-module $(RTL_TOP) $(RTL_SOURCES)

synth:
	rtl/synth.sh $(RTL_BUILD) $(RTL_SOURCES)

# The file list for scripts outside make
rtl_sources:
	@echo $(RTL_SOURCES)

.DEFAULT_GOAL := $(rtl_default_goal)

endif
