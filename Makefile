# tupelo-tile build
PDK_ROOT ?= /opt/pdk
BUILD := build
VENV := $(BUILD)/venv
PYTHON := $(VENV)/bin/python
BLOCKS := bias pfd cp lf ring divider clkbuf
CORNER ?= tt

export PDK_ROOT
export SPICE_USERINIT_DIR := $(CURDIR)/$(BUILD)/spice
export TMPDIR := /tmp
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

NETLISTS := $(BLOCKS:%=$(BUILD)/netlist/%.spice)
HEADERS := $(BUILD)/header/tt.spice $(BUILD)/header/ss.spice $(BUILD)/header/ff.spice

.PHONY: all netlist rtl va test signoff loop headers venv clean
all: venv netlist rtl va headers

# Python packages in a project venv, so an empty HOME is enough
venv: $(VENV)/.done

$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

# logic for d_cosim; ngspice's libvvp needs the Icarus of /usr/local/bin
IVERILOG ?= /usr/local/bin/iverilog
RTL := rtl/mash111.sv rtl/tupelo_regs.sv rtl/tupelo_logic.sv rtl/tupelo_cosim.sv

rtl: $(BUILD)/rtl/tupelo_cosim.vvp $(BUILD)/model/tupelo_model.vvp

$(BUILD)/rtl/tupelo_cosim.vvp: $(RTL)
	@mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -o $@ -s tupelo_cosim $(RTL)

$(BUILD)/model/tupelo_model.vvp: model/tupelo_model_cosim.sv model/divider_model.sv $(RTL)
	@mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -o $@ -s tupelo_model_cosim $^

# behavioural ring for the model
va: $(BUILD)/va/ring.osdi

$(BUILD)/va/ring.osdi: model/va/ring.va
	@mkdir -p $(dir $@)
	openvaf $< -o $@ >/dev/null

# xschem leaf cells, with the estimated wire load on every local net
netlist: $(NETLISTS)

$(BUILD)/netlist/%.spice: analog/%.sch analog/*.sch analog/sym/*.sym tools/wireload.py
	@mkdir -p $(BUILD)/netlist/raw $(HOME)/.xschem
	xschem --rcfile analog/xschemrc -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o $(BUILD)/netlist/raw -N $*.spice $< >$(BUILD)/netlist/raw/$*.log 2>&1
	python3 tools/wireload.py $(BUILD)/netlist/raw/$*.spice $@

# leaf schematics drawn by analog/draw/NAME.py; a block joins by adding its script
DRAWN := $(filter-out sch,$(basename $(notdir $(wildcard analog/draw/*.py))))

.PHONY: schematics
schematics:
	for block in $(DRAWN); do python3 analog/draw/$$block.py analog/$$block.sch || exit 1; done

headers: $(HEADERS) $(SPICE_USERINIT_DIR)/.spiceinit

$(BUILD)/header/%.spice: signoff/tupelo.limits.toml model/corners.py
	@mkdir -p $(dir $@)
	python3 model/corners.py $* --pdk-root $(PDK_ROOT) > $@

$(SPICE_USERINIT_DIR)/.spiceinit:
	@mkdir -p $(dir $@)
	printf 'set num_threads=1\nset ng_nomodcheck\nset norefvalue\nosdi %s\n' \
	  $(PDK_ROOT)/asap7/models/osdi/bsimcmg.osdi > $@

clean:
	rm -rf $(BUILD)

test: all
	$(PYTHON) -m pytest -q tests
	signoff run signoff/tupelo.toml
	@echo "signoff/pending:"; cat signoff/pending

signoff: all
	signoff run signoff/tupelo.toml

loop: all
	$(PYTHON) model/run.py loop --corner tt --plot doc/plots/lock_tt.png
