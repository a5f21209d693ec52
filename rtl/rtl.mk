# ------------------------------------------------------------------------------
# rtl.mk  Icarus build of trops_logic for d_cosim
# ------------------------------------------------------------------------------

IVERILOG     ?= iverilog
RTL_SOURCES  := rtl/trops_logic.sv
RTL_VVP      := build/rtl/trops_logic.vvp

.PHONY: rtl
rtl: $(RTL_VVP)

$(RTL_VVP): $(RTL_SOURCES)
	@mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -Wall -s trops_logic -o $@ $(RTL_SOURCES)
