# ifk_ll_regbank on the sky130hd platform, run from its own folder under
# build/ by the project's Makefile, which sets IFK_LL_BLOCK to this folder and
# IFK_LL_BUILD to the build tree that holds the cells' LEF, GDS and typical
# Liberty
export DESIGN_NAME = ifk_ll_regbank
export DESIGN_NICKNAME = ifk_ll_regbank
export PLATFORM = sky130hd

export VERILOG_FILES = $(IFK_LL_BLOCK)/ifk_ll_regbank.v
export SDC_FILE = $(IFK_LL_BLOCK)/constraint.sdc

# library views from the build
export ADDITIONAL_LEFS = $(sort $(wildcard $(IFK_LL_BUILD)/lef/ifk_ll__*.lef))
export ADDITIONAL_GDS = $(sort $(wildcard $(IFK_LL_BUILD)/gds/ifk_ll__*.gds))
export ADDITIONAL_LIBS = $(IFK_LL_BUILD)/lib/ifk_ll__tt_025C_1v80.lib

export CORE_UTILIZATION = 40

# The flow's own detailed-route arguments, with a report after every
# iteration instead of every fifth, so that the violations of each iteration
# can be placed against the library's cells.
export DETAILED_ROUTE_ARGS = -droute_end_iter 64 -verbose 1 -drc_report_iter_step 1

# Hold repair once chose sky130_fd_sc_hd__clkdlybuf4s15_1, and Magic's full
# DRC in signoff's routed check reports licon.8a at two of its poly contacts
# (0.07 um of poly beside the licon), so the block does without it.
export DONT_USE_CELLS += sky130_fd_sc_hd__clkdlybuf4s15_1
