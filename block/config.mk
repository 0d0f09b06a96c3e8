# ORFS configuration of the first kuriv block; make block runs it with KURIV_ROOT set to the checkout
export DESIGN_NAME     = kuriv_block
export DESIGN_NICKNAME = kuriv_block
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(KURIV_ROOT)/block/kuriv_block.v
export SDC_FILE      = $(KURIV_ROOT)/block/constraint.sdc

# kuriv cells beside the kit's: LEF and GDS as drawn, the typical Liberty
export ADDITIONAL_LEFS = $(KURIV_ROOT)/lef/kuriv_pgn_1.lef $(KURIV_ROOT)/lef/kuriv_cla1_4.lef \
                         $(KURIV_ROOT)/lef/kuriv_cla2f_4.lef $(KURIV_ROOT)/lef/kuriv_maj3_1.lef
export ADDITIONAL_LIBS = $(KURIV_ROOT)/lib/kuriv_typ_1p20V_27C.lib
export ADDITIONAL_TYP_LIBS = $(ADDITIONAL_LIBS)
export ADDITIONAL_GDS  = $(KURIV_ROOT)/build/gds/kuriv_pgn_1.gds $(KURIV_ROOT)/build/gds/kuriv_cla1_4.gds \
                         $(KURIV_ROOT)/build/gds/kuriv_cla2f_4.gds $(KURIV_ROOT)/build/gds/kuriv_maj3_1.gds

# a core of 120 um, wide enough for the platform's power grid (PDN-0185 below about 75 um)
export DIE_AREA  = 0 0 160 160
export CORE_AREA = 20 20 140 140
export PLACE_DENSITY = 0.35

# tracks on the technology LEF's grid, not the platform's
export MAKE_TRACKS = $(KURIV_ROOT)/block/make_tracks.tcl

export USE_FILL = 1
