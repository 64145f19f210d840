# ══════════════════════════════════════════════════════════════════════════
# config.mk
# OpenROAD flow settings for the conversion control
# ══════════════════════════════════════════════════════════════════════════
FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
RTL_DIR  := $(abspath $(FLOW_DIR)/../rtl)

export DESIGN_NAME     = alc_ctrl
export DESIGN_NICKNAME = alc_ctrl
export PLATFORM        = sky130hd

# ─── Sources ───────────────────────────────────────────────────────────────
export VERILOG_FILES      = $(sort $(wildcard $(RTL_DIR)/*.sv))
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ─── Corners ───────────────────────────────────────────────────────────────
# ss at -40 C is slower than ss at 100 C on 1.60 V (temperature inversion),
# so it stands for the slow end of 0 to 70 C and 1.62 V. ff at -40 C and
# 1.95 V has the fastest flip-flops, which binds hold
LIB_DIR               = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ─── Floorplan and placement ───────────────────────────────────────────────
export CORE_UTILIZATION  = 35
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 4
export PLACE_DENSITY     = 0.55

# ─── Repair ────────────────────────────────────────────────────────────────
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT   = 100
