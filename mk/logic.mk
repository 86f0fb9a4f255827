LOGIC_RTL   := rtl/anotherm_ctrl.sv
LOGIC_BUILD := build/ctrl

.PHONY: logic-test logic-smoke logic-synth

$(LOGIC_BUILD)/anotherm_ctrl_n4.vvp: $(LOGIC_RTL) benches/ctrl_cosim_top.sv
	mkdir -p $(@D)
	iverilog -g2012 -Wall -s ctrl_cosim_top -o $@ $^

logic-test:
	python3 -m pytest -q tests/test_logic.py

# the deck finds the vvp relative to the repository root
logic-smoke: $(LOGIC_BUILD)/anotherm_ctrl_n4.vvp
	ngspice -b benches/ctrl_smoke.sp

logic-synth:
	TMPDIR=/tmp yosys -q -p "read_slang $(LOGIC_RTL); synth -top anotherm_ctrl; select -assert-none t:\$$dlatch* t:\$$_DLATCH*; tee -o /dev/stdout stat"
