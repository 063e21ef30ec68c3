# plx_demo: a 1.2 V shift chain of kit flops feeding plexbit plx_lblc level converters, which
# write a 2 x 2 array (two frames of two bits) of plx_cfg_dice_hv (3.3 V outputs); every gap
# filled with plx_fill.
# Run through plexbit/block/run_block.py, which sets PLX_*.
PLX_DEMO_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PLX_REPO     := $(abspath $(PLX_DEMO_DIR)/../..)

export DESIGN_NAME     = plx_demo
export DESIGN_NICKNAME = plx_demo
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(PLX_DEMO_DIR)/plx_demo.v
export SDC_FILE      = $(PLX_DEMO_DIR)/constraint.sdc

# plexbit cell views; the defaults are the real cells of this repo
export PLX_LEF ?= $(PLX_REPO)/libs.ref/plx/lef/plx.lef
export PLX_GDS ?= $(PLX_REPO)/build/cells/gds/plx.gds
export PLX_LIB ?= $(PLX_REPO)/libs.ref/plx/lib/plx_typ_1p20V_3p30V_25C.lib
export ADDITIONAL_LEFS     += $(PLX_LEF)
export ADDITIONAL_GDS      += $(PLX_GDS)
export ADDITIONAL_TYP_LIBS += $(PLX_LIB)
# the synthesiser and the resizer never pick a plx cell; they exist only as instances and fillers
export DONT_USE_CELLS += plx_lblc plx_cfg_dice_hv plx_fill_1 plx_fill_2 plx_fill_4 plx_fill_8

# VDDH grid (pdn.tcl); output freeze, the even-height slices' rows, dont_touch around CTS and
# placement checks (plx_hooks.tcl)
export PDN_TCL               = $(PLX_DEMO_DIR)/pdn.tcl
export PRE_FLOORPLAN_TCL     = $(PLX_DEMO_DIR)/plx_hooks.tcl
export PRE_DETAIL_PLACE_TCL  = $(PLX_DEMO_DIR)/plx_hooks.tcl
export POST_DETAIL_PLACE_TCL = $(PLX_DEMO_DIR)/plx_hooks.tcl
export PRE_CTS_TCL           = $(PLX_DEMO_DIR)/plx_hooks.tcl
export POST_CTS_TCL          = $(PLX_DEMO_DIR)/plx_hooks.tcl
# core of 100 um, 20 um inside the die: room for the three-net ring (VDD, VSS, VDDH)
export DIE_AREA  = 0 0 140 140
export CORE_AREA = 20 20 120 120
export PLACE_DENSITY = 0.35

# a clock tree for clk only (ORFS's own arguments plus -clk_nets): a word line carries its
# generated clock (constraint.sdc) to the DICE, and is a 3.3 V net no kit buffer may sit on
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -clk_nets clk
# no port buffers: a 1.2 V kit buffer must never sit on a 3.3 V Q/QB output
export DONT_BUFFER_PORTS = 1
# the slice fillers fill every gap: rails, taps and the 1.2 V well run on through them
# (no kit decaps: inserted after routing they left an M1.b error in the kit's own gcd)
export FILL_CELLS = plx_fill_8 plx_fill_4 plx_fill_2 plx_fill_1

export OR_SEED   = 42
export NUM_CORES ?= $(shell nproc)
