export TMPDIR := /tmp

PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
BUILD ?= build
CELLS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
LIBERTY := $(CELLS)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
CELL_SPICE := $(CELLS)/spice/sky130_fd_sc_hd.spice
DONT_USE := -dont_use *lpflow* -dont_use *probe*

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all check test signoff converter logic cosim synth logic-spice lvs-netlists

all: logic lvs-netlists booster-break layout

# the README's two commands
converter: all
	signoff sim signoff/cyclic_adc.toml converter --corner tt --samples 0

# the configurations run one after the other: side by side they oversubscribed the cores and the
# core's settle runs passed signoff's 30-minute time-out (design notes, CI time); pytest (one
# core) runs beside them, its log is printed when they end, and either failing fails the target
check: all
	@mkdir -p $(BUILD)
	@$(PYTHON) -m pytest -q tests >$(BUILD)/pytest.log 2>&1 & tests=$$!; \
	status=0; for config in $(CONFIGS); do echo "signoff run $$config"; \
	  signoff run $$config || { status=1; break; }; done; \
	wait $$tests; tested=$$?; echo "python3 -m pytest -q tests"; cat $(BUILD)/pytest.log; \
	test $$tested -eq 0 -a $$status -eq 0

test:
	$(PYTHON) -m pytest -q tests

logic: cosim synth logic-spice

# logic co-simulation library

cosim: $(BUILD)/cosim/adc_cosim.so

# vlnggen names its output after a .v source only, so .sv sources come out as .so
$(BUILD)/cosim/adc_cosim.so: rtl/adc_cosim.sv rtl/adc_ctrl.sv
	rm -rf $(BUILD)/cosim
	mkdir -p $(BUILD)/cosim
	cd $(BUILD)/cosim && ngspice vlnggen $(CURDIR)/rtl/adc_cosim.sv $(CURDIR)/rtl/adc_ctrl.sv </dev/null
	mv $(BUILD)/cosim/.so $@

# logic synthesis

synth: $(BUILD)/logic/adc_ctrl.v

$(BUILD)/logic/adc_ctrl.v: rtl/adc_ctrl.sv
	mkdir -p $(BUILD)/logic
	yosys -q -l $(BUILD)/logic/yosys.log -p "read_liberty -lib $(LIBERTY); \
	  read_slang rtl/adc_ctrl.sv; synth -top adc_ctrl -flatten; \
	  dfflibmap -liberty $(LIBERTY) $(DONT_USE); abc -liberty $(LIBERTY) $(DONT_USE); opt_clean; \
	  hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO; \
	  insbuf -buf sky130_fd_sc_hd__buf_2 A X; opt_clean; check -assert; \
	  tee -o $(BUILD)/logic/stat.txt stat -liberty $(LIBERTY); \
	  write_json $(BUILD)/logic/adc_ctrl.json; write_verilog -noattr -noexpr $@"

$(BUILD)/logic/adc_ctrl.json: $(BUILD)/logic/adc_ctrl.v

logic-spice: $(BUILD)/logic/adc_ctrl.spice

$(BUILD)/logic/adc_ctrl.spice: $(BUILD)/logic/adc_ctrl.json adc/logic_spice.py
	$(PYTHON) adc/logic_spice.py $(BUILD)/logic/adc_ctrl.json $(CELL_SPICE) $@

# schematics for LVS of the drawn core: the same cells without their wire estimates

DRAWN := ota capset mdac_core

lvs-netlists: $(DRAWN:%=$(BUILD)/lvs/%.spice)

$(BUILD)/lvs/%.spice: circuit/%.spice
	mkdir -p $(BUILD)/lvs
	grep -v -i '^cw' $< > $@

# ota copy with both cascode gates broken, for the booster loops
# The count check stops the build when a change to the cell leaves a gate unbroken.

.PHONY: booster-break

booster-break: $(BUILD)/loopbreak/ota_boost_break.spice

$(BUILD)/loopbreak/ota_boost_break.spice: circuit/ota.spice
	mkdir -p $(BUILD)/loopbreak
	sed -e 's/^\.subckt ota /.subckt ota_boost_break /' -e 's/^\.ends ota$$/.ends ota_boost_break/' \
	  -e 's/^\(xcn1 outn \)boostp /\1gatep /' -e 's/^\(xcn2 outp \)boostn /\1gaten /' $< > $@.tmp
	test $$(grep -c -e '^\.subckt ota_boost_break ' -e '^\.ends ota_boost_break$$' \
	  -e '^xcn1 outn gatep ' -e '^xcn2 outp gaten ' $@.tmp) -eq 4
	mv $@.tmp $@

# sweeps outside CI, recorded in the datasheet

CROSSINGS := sf_cold,sf_hot,fs_cold,fs_hot,ss_passives_low,ff_passives_high

.PHONY: crossings tolerance swap-run

crossings: all
	signoff sim benches/sweeps.toml loop comparator clockgen settle trim --corner $(CROSSINGS) \
	  --samples 0 -j 6 --out $(BUILD)/crossings
	signoff sim benches/sweeps.toml comparator_pixel --corner ss_cold --at vicm=0.85,0.95 \
	  --out $(BUILD)/crossings_pixel

tolerance: all
	signoff sim benches/sweeps.toml converter_compare --corner tt,ss_cold,ss_hot,ff_hot \
	  --samples 0 -j 4 --out $(BUILD)/tolerance

swap-run: all
	signoff sim benches/sweeps.toml swap --corner tt --samples 0 --out $(BUILD)/swap

# drawn mdac core

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout layout-png

layout: $(BUILD)/layout/mdac_core.gds

$(BUILD)/layout/mdac_core.gds: layout/mdac_core.tcl circuit/mdac_core.spice circuit/capset.spice circuit/ota.spice
	mkdir -p $(BUILD)/layout
	cd $(BUILD)/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/mdac_core.tcl </dev/null >magic.log 2>&1
	@grep -q '^WROTE mdac_core' $(BUILD)/layout/magic.log || { grep -A8 FAILED $(BUILD)/layout/magic.log; exit 1; }

layout-png: doc/mdac_core_layout.png

doc/mdac_core_layout.png: $(BUILD)/layout/mdac_core.gds layout/picture.py
	LAYOUT_GDS=$< LAYOUT_PNG=$@ klayout -zz -r layout/picture.py

# control logic through the stock OpenROAD flow into build/flow, with its figures

.PHONY: flow

flow:
	$(PYTHON) -m adc.flow

# datasheet plots: the model and the settle bench at tt, then adc/plots.py

.PHONY: plots

plots: all
	signoff sim signoff/cyclic_adc.toml model --corner tt --out $(BUILD)/plots/model
	signoff sim signoff/cyclic_adc.toml settle --corner tt --out $(BUILD)/plots/settle
	$(PYTHON) -m adc.plots $(BUILD)/plots/model/spec/model/tt $(BUILD)/plots/settle/spec/settle/tt \
	  "signoff sim at tt, commit $$(git rev-parse --short HEAD)"

# the datasheet's table of every row at every corner, from the last signoff run of the models
# configuration (make check)

.PHONY: corner-table

corner-table:
	$(PYTHON) -m adc.corner_table $(BUILD)/signoff/cyclic_adc/spec/values.csv
