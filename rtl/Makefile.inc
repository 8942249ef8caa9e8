# CONTROLLER IMAGES
# d_cosim (simulation="ivlng") loads a plain vvp image whose only root module is the wrapper.
# The clock gates are the kit's sg13g2_lgcp_1, simulated with the kit's own cell models.
IVERILOG ?= iverilog
PDK_ROOT ?= /opt/pdk
CELL_MODELS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
RTL_BUILD := build/rtl
CTRL_SOURCES := rtl/wica_ctrl.sv rtl/wica_ctrl_cosim.sv

.PHONY: rtl ctrl_bench flow routed routed_views controller_picture

rtl: $(RTL_BUILD)/wica_ctrl_cosim.vvp $(RTL_BUILD)/wica_ctrl_routed.vvp

$(RTL_BUILD)/wica_ctrl_cosim.vvp: $(CTRL_SOURCES)
	@mkdir -p $(RTL_BUILD)
	$(IVERILOG) -g2012 -s wica_ctrl_cosim -o $@ $(CTRL_SOURCES) \
		$(CELL_MODELS)/sg13g2_stdcell.v $(CELL_MODELS)/sg13g2_udp.v > $(RTL_BUILD)/build.log 2>&1 \
		|| { cat $(RTL_BUILD)/build.log; rm -f $@; exit 1; }

# The routed image takes its corner's SDF at run time (+sdf+FILE in the d_cosim model card).
$(RTL_BUILD)/wica_ctrl_routed.vvp: rtl/wica_ctrl_cosim.sv rtl/routed/wica_ctrl.v
	@mkdir -p $(RTL_BUILD)
	$(IVERILOG) -g2012 -gspecify -ginterconnect -DROUTED -s wica_ctrl_cosim -o $@ rtl/wica_ctrl_cosim.sv \
		rtl/routed/wica_ctrl.v $(CELL_MODELS)/sg13g2_stdcell.v $(CELL_MODELS)/sg13g2_udp.v \
		> $(RTL_BUILD)/build_routed.log 2>&1 || { cat $(RTL_BUILD)/build_routed.log; rm -f $@; exit 1; }

# ROUTED VIEWS
# The channel benches need the routed netlist and its SDFs before the flow bench runs, so they
# are committed, and the sign-off run compares them with the ones that the build writes here.
ROUTED_VIEWS := build/routed/wica_ctrl.v
FLOW_SOURCES := rtl/wica_ctrl.sv benches/ctrl_bench.sv $(wildcard flow/*.py flow/*.tcl flow/*.mk flow/*.sdc)

routed_views: $(ROUTED_VIEWS)

$(ROUTED_VIEWS): $(FLOW_SOURCES)
	@mkdir -p build
	python3 flow/flow.py > build/flow.log 2>&1 || { tail -20 build/flow.log; exit 1; }

routed: $(ROUTED_VIEWS)
	cp build/routed/wica_ctrl.v build/routed/wica_ctrl_*.sdf rtl/routed/

ctrl_bench:
	bash benches/ctrl_bench.sh

flow:
	python3 flow/flow.py

controller_picture: flow
	$(or $(PYTHON_EXE),python3) flow/plot_controller.py
