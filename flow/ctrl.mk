# kowsar_ctrl synthesis, SPICE netlist and benches

ifndef PDK_ROOT
$(error PDK_ROOT must name the folder that holds sky130A)
endif

CTRL_CELLS   := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
CTRL_LIBERTY := $(CTRL_CELLS)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
CTRL_SPICE   := $(CTRL_CELLS)/spice/sky130_fd_sc_hd.spice
CTRL_RTL     := rtl/kowsar_ctrl.sv
CTRL_BENCH   := rtl/tb/kowsar_ctrl_tb.sv
CTRL_RESET_BENCH := rtl/tb/kowsar_ctrl_reset_tb.sv
CTRL_COSIM   := rtl/cosim/kowsar_ctrl_cosim.sv
CTRL_MODEL   := model/kowsar_model.sv

# The select checks make sure abc left cmp_clk and refresh as one gate fed
# by clk itself, which is what keeps them glitch-free.
CTRL_YOSYS := \
	read_liberty -lib $(CTRL_LIBERTY); \
	read_slang $(CTRL_RTL) --top kowsar_ctrl; \
	synth -top kowsar_ctrl -flatten; \
	dfflibmap -liberty $(CTRL_LIBERTY) -dont_use *lpflow*; \
	abc -liberty $(CTRL_LIBERTY) -dont_use *lpflow* -dont_use *probe*; \
	opt_clean -purge; \
	check -assert; \
	select -assert-count 1 w:cmp_clk %ci1 w:clk %co1 %i c:* %i; \
	select -assert-count 1 w:refresh %ci1 w:clk %co1 %i c:* %i; \
	tee -o build/kowsar_ctrl.stat stat -liberty $(CTRL_LIBERTY); \
	write_verilog -noattr -noexpr build/kowsar_ctrl.v; \
	delete =A:blackbox; \
	write_json build/kowsar_ctrl.json

CTRL_GATE_MODELS := $(CTRL_CELLS)/verilog/primitives.v $(CTRL_CELLS)/verilog/sky130_fd_sc_hd.v
CTRL_GATE_FLAGS  := -DGATES -DFUNCTIONAL -DUNIT_DELAY=\#1

# Run a compiled bench and fail unless it ended normally and printed its figure
define ctrl_run
vvp -n $(1) > $(1:.vvp=.log); status=$$?; cat $(1:.vvp=.log); \
  test $$status -eq 0 && grep -q '^$(2) = [0-9]' $(1:.vvp=.log)
endef

.PHONY: ctrl logic logic-bench logic-reset logic-gates ctrl-flow

ctrl: build/kowsar_ctrl.v build/kowsar_ctrl.spice build/kowsar_ctrl_cosim.spice

build/kowsar_ctrl.v build/kowsar_ctrl.json &: $(CTRL_RTL)
	@mkdir -p build
	TMPDIR=/tmp yosys -q -l build/kowsar_ctrl.yosys.log -p '$(CTRL_YOSYS)'

build/kowsar_ctrl.spice: build/kowsar_ctrl.json scripts/write_spice.py
	python3 scripts/write_spice.py build/kowsar_ctrl.json $(CTRL_SPICE) $@

# RTL for d_cosim in the converter benches, behind kit cells of the netlist's
# drive and with the netlist's dec load
build/kowsar_ctrl_cosim.vvp: $(CTRL_COSIM) $(CTRL_RTL)
	@mkdir -p build
	iverilog -g2012 -o $@ $(CTRL_COSIM) $(CTRL_RTL)

build/kowsar_ctrl_cosim.spice: build/kowsar_ctrl.json build/kowsar_ctrl_cosim.vvp scripts/write_cosim.py scripts/write_spice.py
	python3 scripts/write_cosim.py build/kowsar_ctrl.json $(CTRL_SPICE) build/kowsar_ctrl_cosim.vvp $@

logic: logic-bench logic-reset logic-gates

logic-bench: $(CTRL_RTL) $(CTRL_BENCH) $(CTRL_MODEL)
	@mkdir -p build
	iverilog -g2012 -o build/kowsar_ctrl_tb.vvp $(CTRL_BENCH) $(CTRL_MODEL) $(CTRL_RTL)
	$(call ctrl_run,build/kowsar_ctrl_tb.vvp,failures)

logic-reset: $(CTRL_RTL) $(CTRL_RESET_BENCH)
	@mkdir -p build
	iverilog -g2012 -o build/kowsar_ctrl_reset_tb.vvp $(CTRL_RESET_BENCH) $(CTRL_RTL)
	$(call ctrl_run,build/kowsar_ctrl_reset_tb.vvp,unknown_outputs)

# Both benches again on the mapped netlist with the kit's functional cell models
logic-gates: build/kowsar_ctrl.v $(CTRL_BENCH) $(CTRL_RESET_BENCH) $(CTRL_MODEL)
	iverilog -g2012 $(CTRL_GATE_FLAGS) -o build/kowsar_ctrl_gates_tb.vvp \
		$(CTRL_BENCH) $(CTRL_MODEL) build/kowsar_ctrl.v $(CTRL_GATE_MODELS)
	$(call ctrl_run,build/kowsar_ctrl_gates_tb.vvp,gate_failures)
	iverilog -g2012 $(CTRL_GATE_FLAGS) -o build/kowsar_ctrl_gates_reset_tb.vvp \
		$(CTRL_RESET_BENCH) build/kowsar_ctrl.v $(CTRL_GATE_MODELS)
	$(call ctrl_run,build/kowsar_ctrl_gates_reset_tb.vvp,gate_unknown_outputs)

# Stock flow on sky130hd, timed at slow and fast Liberty
ctrl-flow:
	bash flow/ctrl_flow.sh
