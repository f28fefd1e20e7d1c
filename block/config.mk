# Routed block for OpenROAD flow scripts
# make block (ilex.block) passes ILEX_ROOT, the own LEF and GDS files, the own Liberty of each corner
# (ADDITIONAL_TYP_LIBS, ADDITIONAL_SLOW_LIBS) and CORNERS on the command line.
export DESIGN_NAME = ilex_block
export DESIGN_NICKNAME = ilex_block
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(ILEX_ROOT)/block/ilex_block.v
export SDC_FILE = $(ILEX_ROOT)/block/constraint.sdc

export CORE_UTILIZATION = 45
export PLACE_DENSITY = 0.65

# Keep decaps out of the filler, because a decap placed after detailed routing meets via landings on
# pins near a cell edge (M1.b).
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
