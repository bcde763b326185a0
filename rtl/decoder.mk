# DECODER
DECODER_RTL := rtl/idac_decoder.sv
IVERILOG ?= iverilog

.PHONY: decoder decoder-check

decoder: build/rtl/idac_decoder.vvp decoder-check

# Image that d_cosim loads, with the decoder as its only top module
build/rtl/idac_decoder.vvp: $(DECODER_RTL)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s idac_decoder -o $@ $(DECODER_RTL)

# The decoder's testbench and reset test around the model, as the logic and logic_reset
# benches run them. Each must print a zero count, so a run cut short also fails.
decoder-check: $(DECODER_RTL) model/idac_model.sv model/ideal.txt benches/logic/logic_tb.sv benches/logic/logic_reset_tb.sv
	@mkdir -p build/rtl
	$(PYTHON) -m measure.logic logic --folder build/rtl > build/rtl/logic.txt
	$(PYTHON) -m measure.logic reset --folder build/rtl >> build/rtl/logic.txt
	@cat build/rtl/logic.txt
	@test "$$(grep -c -E '^(failures|unknown_outputs) = 0$$' build/rtl/logic.txt)" = 2
