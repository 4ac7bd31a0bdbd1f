# Nitvox build, tests and sign-off

PDK_ROOT ?= /opt/pdk
STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LIBERTY := $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
BUILD := build
PYTHON ?= python3
export TMPDIR ?= /tmp

.PHONY: all setup sar benches layout rules test main signoff sar_bench sar_flow crossings model-fit dynamic-range \
  block-offsets calibration plots model-plots datasheet-table nodesets sound startup probe clean

all: sar benches layout

# Python packages imported by the build and the tests, installed only when one is missing
PACKAGES := pytest numpy klayout

setup:
	@$(PYTHON) -c "import pytest, numpy, klayout.db" 2>/dev/null || { \
	  echo "setup: installing $(PACKAGES)"; \
	  $(PYTHON) -m pip install -q --disable-pip-version-check $(PACKAGES); }

# SAR logic to sg13g2_stdcell, then to SPICE in the kit's port order
sar: $(BUILD)/sar/nitvox_sar.spice

$(BUILD)/sar/nitvox_sar.json: rtl/nitvox_sar.sv
	mkdir -p $(BUILD)/sar
	yosys -q -l $(BUILD)/sar/yosys.log -p "read_liberty -lib $(LIBERTY); read_slang $<; hierarchy -check -top nitvox_sar; \
	  synth -top nitvox_sar -flatten; dfflibmap -liberty $(LIBERTY); abc -liberty $(LIBERTY); \
	  opt_clean -purge; hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO; \
	  setattr -set clkbuf_sink 1 =sg13g2_dfrbpq_1/w:CLK; clkbufmap -buf sg13g2_buf_4 X:A; \
	  splitnets -ports; opt_clean -purge; stat -liberty $(LIBERTY); write_json $@"

$(BUILD)/sar/nitvox_sar.spice: $(BUILD)/sar/nitvox_sar.json scripts/sar_spice.py
	$(PYTHON) scripts/sar_spice.py $< $(STDCELL)/spice/sg13g2_stdcell.spice $@

# testbench clock and reset with dense edge corners
benches: $(BUILD)/bench/clock.inc

$(BUILD)/bench/clock.inc: scripts/clock_pwl.py
	$(PYTHON) scripts/clock_pwl.py $@ --periods 32

# input conversion block and signal path, each drawn by its own script; the project's own
# check of LU.b and wide-metal spacing
DRAWN := nitvox_icb nitvox_s2d nitvox_gain nitvox_lpf nitvox_bias
layout: $(foreach cell,$(DRAWN),$(BUILD)/layout/$(cell).gds)

$(BUILD)/layout/%.gds: layout/%.py layout/drawing.py
	$(PYTHON) layout/$*.py $@

rules: layout
	for cell in $(DRAWN); do $(PYTHON) scripts/rules.py $(BUILD)/layout/$$cell.gds || exit 1; done

test: setup sar benches layout rules
	$(PYTHON) -m pytest -q tests

# whole circuit at typical: calibrate, then amplify
main: setup sar benches layout
	signoff sim signoff/nitvox.toml main --corner typical

signoff: setup sar benches layout
	signoff run signoff/nitvox.toml

# SAR bench and reset test in Icarus, on the RTL and on the synthesised netlist
sar_bench:
	$(PYTHON) scripts/sar_bench.py

# SAR place and route at the kit's slow and fast corners
sar_flow:
	$(PYTHON) scripts/sar_flow.py

# evaluation probe for the kit's compiled models, preloaded into ngspice by hand to find where
# a Newton attempt leaves the rails (design notes, the step collapse at a strobe)
probe: $(BUILD)/probe/osdi_probe.so

$(BUILD)/probe/osdi_probe.so: scripts/osdi_probe.c
	mkdir -p $(BUILD)/probe
	gcc -O1 -Wall -shared -fPIC -o $@ $< -ldl -lm

# starting guesses for the chain fixture's operating point (bench/nodeset_chain.inc,
# committed) and for the whole circuit held at code 32 (bench/nodeset_top.inc), from the
# chain's operating points at the three corners, each taken only by a run at its own corner
# (the kit's corner parameters, vdd and vddl tell which); a stale guess costs time, not accuracy, but
# a guess on a node that a layout change renamed stops the deck, so they are rerun after a
# change to a block, a layout or a fixture
NODESET_RUN := $(BUILD)/nodeset

nodesets: sar benches layout
	signoff sim bench/nodeset/nodeset.toml op_chain --corner typical,slow_cold,fast_hot --samples 0 -j 3 \
	  --out $(NODESET_RUN)
	$(PYTHON) scripts/nodeset.py $(NODESET_RUN)/spec -o bench/nodeset_chain.inc --top bench/nodeset_top.inc \
	  --nets bench/nodeset_nets.inc --probed bench/chain_probed.inc bench/nodeset_probed.inc \
	  --models $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models

# sound at the source during the search, four whole-circuit runs at typical, outside CI;
# the record in doc/ is written whether or not every case passed
SOUND := bench/sound/sound.toml

sound: sar benches layout
	at="commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD || echo ' with uncommitted changes')"; \
	status=0; signoff sim $(SOUND) trim_sound --corner typical -j 4 --out $(BUILD)/sound || status=1; \
	$(PYTHON) scripts/record.py $(SOUND) $(BUILD)/sound/spec --record doc/sound.rst \
	  --title "Sound at the source during the search" --command "make sound" --at "$$at" || status=1; exit $$status

# power-up from zero supplies on transistors at fast_hot, beside the model's wait, outside CI
STARTUP := bench/startup/startup.toml

startup: sar benches layout
	at="commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD || echo ' with uncommitted changes')"; \
	status=0; signoff sim $(STARTUP) startup model --corner fast_hot -j 2 --out $(BUILD)/startup || status=1; \
	$(PYTHON) scripts/record.py $(STARTUP) $(BUILD)/startup/spec --record doc/startup.rst \
	  --title "Power-up from zero supplies" --command "make startup" --at "$$at" || status=1; exit $$status

# every block's shortest bench at the corner crossings, outside CI
CROSSINGS := bench/crossings/crossings.toml
CROSSING_BENCHES := ac span stab noise thd comp_shift
SKEWED := typical,sf_wide_cold,sf_wide_hot,sf_narrow_cold,sf_narrow_hot,fs_wide_cold,fs_wide_hot,fs_narrow_cold,fs_narrow_hot

# signoff voids a run that stopped on its time step, but not one whose operating point fell to a
# transient one, so the logs are searched for both
crossings: sar benches layout
	signoff sim $(CROSSINGS) $(CROSSING_BENCHES) --samples 0 -j 2 --out $(BUILD)/crossings/corners \
	  --corner slow_cold,slow_hot,ff_wcs_hot,ff_wcs_cold,ss_bcs_cold,ss_bcs_hot
	signoff sim $(CROSSINGS) $(CROSSING_BENCHES) --samples 0 -j 2 --out $(BUILD)/crossings/fast_hot_3v0 \
	  --corner fast_hot --at vdd=3.0
	signoff sim $(CROSSINGS) comp_shift -j 2 --out $(BUILD)/crossings/skewed --corner $(SKEWED)
	@if grep -l -e "Transient op" -e "Timestep too small" $(BUILD)/crossings/*/spec/*/*/run.log; then \
	  echo "crossings: the runs above did not solve their operating point"; exit 1; fi

# each block's offset over 40 mismatch samples at typical, for the calibration model
CALIBRATION := bench/calibration/calibration.toml
OFFSET_SAMPLES := 40

block-offsets: sar benches layout
	signoff sim $(CALIBRATION) cal_offsets cal_comp cal_dac --corner typical --samples $(OFFSET_SAMPLES) -j 2 \
	  --out $(BUILD)/calibration/runs
	$(PYTHON) scripts/block_offsets.py $(BUILD)/calibration/runs --samples $(OFFSET_SAMPLES) \
	  -o $(BUILD)/calibration/offsets_typical.json

# the model fitted from its block benches at the three corners, as CI fits it, and the
# records too long for CI, written to doc/
MODEL_RUN := $(BUILD)/model
MODEL_PARAMS := $(foreach corner,typical slow_cold fast_hot,$(MODEL_RUN)/spec/model/$(corner)/params.json)

model-fit: sar benches layout
	signoff sim signoff/nitvox.toml model --corner typical,slow_cold,fast_hot -j 3 --out $(MODEL_RUN)

dynamic-range: model-fit
	$(PYTHON) model/dynamic_range.py $(MODEL_PARAMS) \
	  --json $(MODEL_RUN)/dynamic_range.json --record doc/dynamic_range.rst

calibration: model-fit block-offsets
	$(PYTHON) model/calibration.py $(MODEL_PARAMS) --spread $(BUILD)/calibration/offsets_typical.json \
	  --seeds 200 --json $(BUILD)/calibration/calibration.json --record doc/calibration.rst

# datasheet curves from transistor runs, outside CI: the response at the three corners, the
# noise and one search at typical, and the power-up, each with the drawn blocks extracted
PLOTS_CONFIG := bench/plots/plots.toml
PLOTS_RUNS := $(BUILD)/plots
PLOTS_CORNERS := typical,slow_cold,fast_hot

plots: sar benches layout startup
	nice signoff sim $(PLOTS_CONFIG) response -j 2 --out $(PLOTS_RUNS)/extracted --corner $(PLOTS_CORNERS)
	nice signoff sim $(PLOTS_CONFIG) noise_spectrum trim_search --samples 0 -j 2 --out $(PLOTS_RUNS)/typical \
	  --corner typical
	$(PYTHON) scripts/plots.py --runs $(PLOTS_RUNS) --startup $(BUILD)/startup --only response,noise,trim_search,startup

# datasheet curves of the model records
model-plots: dynamic-range calibration
	$(PYTHON) scripts/plots.py --only dynamic_range,calibration --dynamic-range $(MODEL_RUN)/dynamic_range.json \
	  --calibration $(BUILD)/calibration/calibration.json

clean:
	rm -rf $(BUILD)

# the datasheet's specification table from a sign-off run's values (CI leaves them in build/signoff)
DRAWN_LIMITS := $(foreach cell,$(DRAWN),signoff/$(cell).limits.toml)
SIGNOFF_VALUES ?= $(BUILD)/signoff/nitvox/spec/values.csv $(foreach cell,$(DRAWN),$(BUILD)/signoff/$(cell)/spec/values.csv)
datasheet-table:
	$(PYTHON) scripts/datasheet_table.py --limits signoff/nitvox.limits.toml signoff/nitvox.toml \
	  $(DRAWN_LIMITS) --values $(SIGNOFF_VALUES) \
	  --source "*=E" --source model_gain=M --source sar_bench=L --source sar_reset=L \
	  --source sar_setup_slow=R --source sar_hold_slow=R --source sar_setup_fast=R --source sar_hold_fast=R \
	  --source sar_route=R --source icb_cp2=X --source icb_area=X \
	  --source s2d_pm=X --source s2d_area=X --source gain_pm=X --source gain_area=X --source lpf_pm=X \
	  --source lpf_area=X --source vcm_pm=X --source bias_area=X
