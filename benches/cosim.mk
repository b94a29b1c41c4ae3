COSIM_DIR := build/cosim

.PHONY: cosim
cosim: $(COSIM_DIR)/lenif_counter.vvp

$(COSIM_DIR)/lenif_counter.vvp: rtl/lenif_counter.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ $<
