# Kradex logic on ASAP7

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))

export DESIGN_NAME = kradex_ctrl
export PLATFORM = asap7

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(PROJECT_DIR)/rtl/kradex_pkg.sv \
	$(filter-out $(PROJECT_DIR)/rtl/kradex_pkg.sv,$(sort $(wildcard $(PROJECT_DIR)/rtl/*.sv)))
export SDC_FILE = $(FLOW_DIR)/kradex_ctrl.sdc

# Synthesise against the slow library, because the platform's default corner is the fast one
export CORNER = WC

# Cells left out
# The kit's list, and the 4x flop with a true output, which plain flops otherwise map to.
# The platform sets the list with a plain assignment after this file, hence the override.
override export DONT_USE_CELLS = *x1p*_ASAP7* *xp*_ASAP7* SDF* ICG* DFFHQx4_ASAP7_75t_R

# Repair and time at both corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)
export HOLD_SLACK_MARGIN = 10

# Floorplan
export CORE_UTILIZATION = 35
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2

# The padded cells take 50.4% of the free core. At a density of 0.50 the global placer
# raised it to 0.51 on its own (GPL-0302), so the density is set just above that need.
export PLACE_DENSITY = 0.52

# Keep one site free beside every cell. With abutted cells the router's pin access took
# about eleven CPU minutes on this block, with the padding about one.
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# Routing layers
# Signals are routed on M2 to M5 only. M6 and M7 carried almost no wire, and without their
# tracks the detailed router's first pass takes about 15% less CPU time.
export MAX_ROUTING_LAYER = M5
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Run time
# Four threads, or as many as the cores this process may run on where that is fewer.
# The router's first pass took 31 CPU minutes on four and 33 on six. OMP_NUM_THREADS is
# dropped before counting, because signoff sets it to 1 for every bench and nproc honours
# it, which left one core idle while the flow ran alone at the end of a two-core run.
export NUM_CORES := $(shell cores=$$(env -u OMP_NUM_THREADS nproc); echo $$((cores < 4 ? cores : 4)))
export GPL_TIMING_DRIVEN = 0
export SKIP_LAST_GASP = 1
export SKIP_REPORT_METRICS = 1
