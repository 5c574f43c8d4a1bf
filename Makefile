# ---------------------------------------------------------------------------
# Makefile   Blare build: netlists, wire loads, logic
# ---------------------------------------------------------------------------

SHELL   := /bin/bash
ROOT    := $(abspath .)
BUILD   := build
PYTHON  ?= $(if $(wildcard .venv/bin/python),.venv/bin/python,python3)
XSCHEM  := xschem -n -s -q -x --rcfile $(ROOT)/xschem/xschemrc --tcl 'set undo_type memory; set top_is_subckt 1'

CELLS      := $(basename $(notdir $(wildcard xschem/cells/*.sch)))
ASSEMBLIES := $(basename $(notdir $(wildcard spice/*.spice)))
WIRES      := single double
wire_factor = $(if $(filter double,$(1)),2,1)

RAW_NETS  := $(CELLS:%=$(BUILD)/xschem/%.spice)
WIRE_NETS := $(foreach w,$(WIRES),$(CELLS:%=$(BUILD)/netlist/$(w)/%.sp) $(ASSEMBLIES:%=$(BUILD)/netlist/$(w)/%.spice))

.PHONY: all netlist logic clean
all: netlist logic

netlist: $(WIRE_NETS)

.SECONDARY: $(RAW_NETS)

# ---------------------------------------------------------------------------
# Schematics to SPICE
# ---------------------------------------------------------------------------
# xschem needs its own folder in HOME, and staggered starts to netlist reliably.
$(BUILD)/xschem/%.spice: xschem/cells/%.sch xschem/xschemrc $(wildcard xschem/blare/*.sym)
	@mkdir -p $(@D) $(HOME)/.xschem
	@cd $(@D) && $(XSCHEM) -o $(ROOT)/$(@D) -N $*.spice $(ROOT)/$< >$*.log 2>&1 || { cat $*.log; exit 1; }
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line"; exit 1; }

# ---------------------------------------------------------------------------
# Wire loads
# ---------------------------------------------------------------------------
define wire_rules
$(BUILD)/netlist/$(1)/%.sp: $(BUILD)/xschem/%.spice tools/wireload.py
	@mkdir -p $$(@D)
	$(PYTHON) tools/wireload.py --factor $(call wire_factor,$(1)) $$< $$@

$(BUILD)/netlist/$(1)/%.spice: spice/%.spice tools/wireload.py
	@mkdir -p $$(@D)
	$(PYTHON) tools/wireload.py --factor $(call wire_factor,$(1)) $$< $$@
endef
$(foreach w,$(WIRES),$(eval $(call wire_rules,$(w))))

clean:
	rm -rf $(BUILD)

# ---------------------------------------------------------------------------
# Sign-off and tests
# ---------------------------------------------------------------------------
.PHONY: test pytest signoff lock
pytest: all
	$(PYTHON) -m pytest -q tests

signoff: all
	@mkdir -p $(BUILD)
	signoff run signoff/blare.toml 2>&1 | tee $(BUILD)/signoff.log; status=$${PIPESTATUS[0]}; \
	echo; echo "Open items (signoff/pending):"; cat signoff/pending; \
	echo; echo "CPU time by bench run:"; \
	$(PYTHON) tools/results.py --cpu --report $(BUILD)/signoff/blare || status=1; \
	echo; tail -n 1 $(BUILD)/signoff.log; \
	exit $$status

test: pytest signoff

lock: all
	signoff sim signoff/blare.toml lock --corner typical

# Results record of the last whole run, for the commit it ran on
.PHONY: record
record:
	$(PYTHON) tools/results.py --report $(BUILD)/signoff/blare --commit $$(git rev-parse --short HEAD) --out doc/results.md

# Whole run with doubled wire loads, outside CI, and the margins it takes from the single-wire run
.PHONY: wires-double
wires-double: all
	@test -f $(BUILD)/signoff/blare/report.json || { echo "no single-wire report in $(BUILD)/signoff/blare; run make signoff first"; exit 1; }
	signoff run signoff/blare.toml -D wires=double --out $(BUILD)/signoff-double 2>&1 | tee $(BUILD)/signoff-double.log
	$(PYTHON) tools/results.py --report $(BUILD)/signoff-double --wires double --commit $$(git rev-parse --short HEAD) \
		--configuration "signoff/blare.toml -D wires=double" --out doc/results-double.md
	$(PYTHON) -m tools.margins --single $(BUILD)/signoff/blare --double $(BUILD)/signoff-double \
		--commit $$(git rev-parse --short HEAD) --out doc/margins.md
	@tail -n 1 $(BUILD)/signoff-double.log

# Plants of the logic bench from the model's characterisation, outside CI
.PHONY: plants
plants: all
	$(PYTHON) benches/logic/fits.py regenerate

# Block benches at the crossing corners, outside CI
.PHONY: crossings
crossings: all
	$(PYTHON) tools/crossings.py --commit $$(git rev-parse --short HEAD) --out doc/crossings.md

# ---------------------------------------------------------------------------
# Logic
# ---------------------------------------------------------------------------
RTL_WRAPPER := rtl/blare_cosim.sv
RTL_CORE    := $(filter-out $(RTL_WRAPPER),$(sort $(wildcard rtl/*.sv)))

.PHONY: lint loop_behavioural reset
logic: $(BUILD)/logic/blare_cosim.vvp

$(BUILD)/logic/blare_cosim.vvp: $(RTL_WRAPPER) $(RTL_CORE)
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ $(RTL_WRAPPER) $(RTL_CORE)

lint:
	verilator --lint-only -Wall --top-module blare_cosim $(RTL_WRAPPER) $(RTL_CORE)
	verilator --lint-only -Wall --top-module blare_logic $(RTL_CORE)

loop_behavioural: logic
	$(PYTHON) benches/lock/loop_behavioural.py

reset:
	$(PYTHON) benches/reset/run.py
