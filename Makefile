# Nitvox build, tests and sign-off

PDK_ROOT ?= /opt/pdk
STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LIBERTY := $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
BUILD := build
PYTHON ?= python3
export TMPDIR ?= /tmp

.PHONY: all sar benches test main signoff clean

all: sar benches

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
	$(PYTHON) scripts/clock_pwl.py $@ --periods 40

test: sar benches
	$(PYTHON) -m pytest -q tests

# whole circuit at typical: calibrate, then amplify
main: sar benches
	signoff sim signoff/nitvox.toml main --corner typical

signoff: sar benches
	signoff run signoff/nitvox.toml

clean:
	rm -rf $(BUILD)
