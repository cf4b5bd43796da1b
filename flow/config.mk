# The calibration logic sdm_cal through the kit's stock OpenROAD flow (ORFS, platform ihp-sg13g2).
# Run by flow/run.sh, which builds in build/flow and reads the slack and violations.
export DESIGN_NAME     = sdm_cal
export DESIGN_NICKNAME = sdm_cal
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(SDM_ROOT)/rtl/sdm_cal.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(SDM_ROOT)/flow/sdm_cal.sdc

# A small block (about 60 cells): a fixed die, large enough for the platform's power ring.
export DIE_AREA  = 0 0 160 160
export CORE_AREA = 25 25 135 135
export PLACE_DENSITY = 0.35

# Both library corners are timed and repaired; the SDC sets the 5 % derate.
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.05

# ihp-sg13g2: the Liberty fanout limit of 8 binds the clock tree; no decap cells as fill (M1.b).
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export USE_FILL = 1
export OR_SEED = 1
