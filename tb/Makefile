# Controller testbenches in Icarus, and the design that d_cosim loads

ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
BUILD := $(ROOT)/build
RTL := $(ROOT)/rtl/lipclk_ctrl.sv
IVERILOG := iverilog -g2012 -Wall

.PHONY: all ctrl ctrl_reset cosim clean

all: ctrl ctrl_reset cosim

ctrl: $(BUILD)/tb/ctrl_tb.vvp
	vvp -n $<

ctrl_reset: $(BUILD)/tb/ctrl_reset_tb.vvp
	vvp -n $<

cosim: $(BUILD)/rtl/lipclk_ctrl.vvp

$(BUILD)/tb/%.vvp: $(ROOT)/tb/%.sv $(RTL)
	@mkdir -p $(dir $@)
	$(IVERILOG) -o $@ $(RTL) $<

# ngspice's d_cosim loads this through ivlng
$(BUILD)/rtl/lipclk_ctrl.vvp: $(RTL)
	@mkdir -p $(dir $@)
	$(IVERILOG) -s lipclk_ctrl -o $@ $(RTL)

clean:
	rm -rf $(BUILD)/tb $(BUILD)/rtl/lipclk_ctrl.vvp
