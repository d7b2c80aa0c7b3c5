# lipclk build

SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c

PDK_ROOT ?= /opt/pdk
XSCHEMRC := xschem/xschemrc
PYTHON_EXE ?= python3
BUILD := build

BLOCKS := refin dcell vcdl dff pfd lockwin cp lf combiner
SCHEMATICS := $(wildcard $(addprefix xschem/,$(addsuffix .sch,$(BLOCKS))))
LONG_RUNS := long-crossing long-slow-hot long-gap4 long-gap50-relock long-gap50 long-refstop long-harmonic long-wake-low
NETLISTS := $(patsubst xschem/%.sch,$(BUILD)/spice/%.spice,$(SCHEMATICS))

.PHONY: all setup netlists rtl layout layout-png loop test clean crossings crossings-loop long $(LONG_RUNS) model-params datasheet-plots

all: netlists rtl layout

netlists: $(NETLISTS)

setup:
	python3 -m pip install -q --disable-pip-version-check -r requirements.txt

# xschem exits 1 with no netlist when several runs start together without these settings
# a block netlist carries its children, so any schematic change remakes them all
$(BUILD)/spice/%.spice: xschem/%.sch $(wildcard xschem/*.sch xschem/*.sym)
	@mkdir -p $(BUILD)/spice $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(abspath $(BUILD)/spice) $<
	@test -s $@

rtl: $(BUILD)/rtl/lipclk_ctrl.vvp

# ngspice's d_cosim loads this through ivlng
$(BUILD)/rtl/lipclk_ctrl.vvp: rtl/lipclk_ctrl.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -Wall -s lipclk_ctrl -o $@ $<

layout: $(BUILD)/layout/vcdl.gds

# Magic runs in its build folder, where the kit's generators leave their files
$(BUILD)/layout/vcdl.gds: layout/vcdl.tcl
	@mkdir -p $(dir $@)
	@rm -f $@
	cd $(dir $@) && magic -dnull -noconsole \
	  -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
	  ../../layout/vcdl.tcl < /dev/null > magic.log 2>&1 || { tail -20 magic.log; exit 1; }
	@test -s $@

layout-png: $(BUILD)/layout/vcdl.gds
	$(PYTHON_EXE) layout/plot.py $< doc/vcdl_layout.png

loop: all
	signoff sim signoff/lipclk.toml loop --corner tt

# The controller bench runs the model on this file. It is the model bench's own
# parameter file at tt, copied with a line that names its run.
MODEL_RUN := $(BUILD)/signoff/lipclk.sim.model/spec/model/tt

model-params: all
	signoff sim signoff/lipclk.toml model --corner tt
	{ echo "# Copied by make model-params from the model bench at tt (signoff sim), commit $$(git rev-parse --short HEAD)"; \
	  cat $(MODEL_RUN)/params.txt; } > model/params_tt.txt

# Datasheet plots from a whole sign-off run (make test); LABEL names that run
RUN ?= $(BUILD)/signoff/lipclk/spec
LABEL ?= $(error give LABEL, the run that made $(RUN))

datasheet-plots:
	python3 doc/plots.py --loop $(RUN)/loop/tt/loop.dat --model $(RUN)/model --label "$(LABEL)"

# only SIGNOFF PASS is signed off; OPEN passes CI while every failure is on signoff/pending
CONFIGS := $(wildcard signoff/*.toml)
SIGNED := $(filter-out %.limits.toml,$(CONFIGS))

test: all
	python3 -m pytest -q tests
	$(MAKE) -s -C tb ctrl ctrl_reset
	@mkdir -p $(BUILD)
	@status=0; for config in $(SIGNED); do \
	  name=$$(basename $$config .toml); \
	  signoff run $$config 2>&1 | tee $(BUILD)/signoff.$$name.log || status=1; \
	  tail -n 1 $(BUILD)/signoff.$$name.log | grep -Eq '^SIGNOFF (PASS|OPEN)' || status=1; \
	done; \
	echo; echo "signoff/pending:"; cat signoff/pending; \
	exit $$status

# Sweeps outside CI; their results are recorded in doc/crossings.md and doc/long-runs.md
crossings: all
	python3 benches/crossings.py --jobs 4

# The core loop with nominal devices at every crossing of supply and temperature (doc/crossings-loop.md)
crossings-loop: all
	python3 benches/crossings.py --loop --jobs 6

# The period bench with four seeds of 16 mismatch samples on the extracted line
MISMATCH_SEEDS := 1 2 3 4

.PHONY: long-mismatch
long-mismatch: all
	@mkdir -p $(BUILD)/long
	for seed in $(MISMATCH_SEEDS); do \
	  signoff sim signoff/lipclk.toml period --corner tt --samples 16 --seed $$seed \
	    --out $(BUILD)/long/mismatch_$$seed 2>&1 | tee $(BUILD)/long/mismatch_$$seed.log; \
	done
	python3 benches/mismatch_summary.py $(foreach seed,$(MISMATCH_SEEDS),$(BUILD)/long/mismatch_$(seed)/spec/period) \
	  | tee $(BUILD)/long/mismatch.md

SWEEP = signoff sim benches/sweeps.toml

long: $(LONG_RUNS)

long-crossing: all
	@mkdir -p $(BUILD)/long
	$(SWEEP) loop --corner fast_low_supply -D case=$@ 2>&1 | tee $(BUILD)/long/$@.log

# slow transistors hot at low supply, where the detector and pump's equal-edge offset was largest
long-slow-hot: all
	@mkdir -p $(BUILD)/long
	$(SWEEP) loop --corner slow_hot -D case=$@ 2>&1 | tee $(BUILD)/long/$@.log

# The gap and wake runs print relocked, relock_ns (from the reference's return or the wake
# to clk_ready) and early_rises. Only long-gap50 pulses por_n.
long-gap4: all
	@mkdir -p $(BUILD)/long
	$(SWEEP) gap --corner slow --at tend=3500n -D case=$@ 2>&1 | tee $(BUILD)/long/$@.log

long-gap50-relock: all
	@mkdir -p $(BUILD)/long
	$(SWEEP) gap --corner slow --at gap=50 --at tend=4000n -D case=$@ 2>&1 | tee $(BUILD)/long/$@.log

# the reset's run: fifty edges removed, then a por_n pulse 200 ns after the return
long-gap50: all
	@mkdir -p $(BUILD)/long
	$(SWEEP) gap --corner slow --at gap=50 --at repor=1 --at tend=2600n -D case=$@ 2>&1 | tee $(BUILD)/long/$@.log

long-refstop: all
	@mkdir -p $(BUILD)/long
	$(SWEEP) loop --corner fast --at tref_off=0 -D case=$@ 2>&1 | tee $(BUILD)/long/$@.log

long-harmonic: all
	@mkdir -p $(BUILD)/long
	$(SWEEP) wake --corner fast --at vdrop=0.3 --at tend=24500n -D case=$@ 2>&1 | tee $(BUILD)/long/$@.log

# vctrl held at 0.3 V through the sleep after a completed preset, released at the wake
long-wake-low: all
	@mkdir -p $(BUILD)/long
	$(SWEEP) wake --corner slow --at vheld=0.3 --at tend=27500n -D case=$@ 2>&1 | tee $(BUILD)/long/$@.log

# The long runs beside their replays in the model, on the model bench's parameters at
# each run's corner; a run without its log is written as not run and fails the target
MODEL_LONG := $(BUILD)/model-long
MODEL_INPUTS := $(NETLISTS) $(BUILD)/layout/vcdl.gds $(wildcard model/*.sp) model/extract.py

$(MODEL_LONG)/%/params.txt: $(MODEL_INPUTS)
	signoff sim signoff/lipclk.toml model --corner $* --out $(MODEL_LONG)/run_$*
	@mkdir -p $(dir $@)
	cp $(MODEL_LONG)/run_$*/spec/model/$*/params.txt $@

.PHONY: model-long
model-long: $(MODEL_LONG)/slow/params.txt $(MODEL_LONG)/fast/params.txt
	python3 model/long_table.py --logs $(BUILD)/long --params $(MODEL_LONG) --out $(MODEL_LONG)/cases \
	  | tee $(MODEL_LONG)/table.md

clean:
	rm -rf $(BUILD)
