# CONTROLLER IMAGES
# d_cosim (simulation="ivlng") loads a plain vvp image whose only root module is the wrapper.
IVERILOG ?= iverilog
RTL_BUILD := build/rtl
CTRL_SOURCES := rtl/wica_ctrl.sv rtl/wica_ctrl_cosim.sv

.PHONY: rtl ctrl_bench

rtl: $(RTL_BUILD)/wica_ctrl_cosim.vvp

$(RTL_BUILD)/wica_ctrl_cosim.vvp: $(CTRL_SOURCES)
	@mkdir -p $(RTL_BUILD)
	$(IVERILOG) -g2012 -Wall -s wica_ctrl_cosim -o $@ $(CTRL_SOURCES)

ctrl_bench:
	bash benches/ctrl_bench.sh
