CONFIG := signoff/ladrix.toml
# the drawn blocks' own configurations first, then the channel's
CONFIGS := $(filter-out $(CONFIG) %.limits.toml,$(wildcard signoff/*.toml)) $(CONFIG)
BENCHES := ac noise hd3 offset settle supply function stability startup startup_enable recovery cm_step powerdown pd_step model logic flow
JOBS ?= $(shell nproc)
TYPICAL := build/typical

DRAWN := vga_ota vga_cmfb vga_array
GDS := $(DRAWN:%=build/gds/%.gds)
MERGED := $(DRAWN:%=build/merged/%.spice)
PYTHON_EXE ?= python3

RTL_VVP := build/rtl/vga_control.vvp
TB_VVP := build/rtl/vga_control_tb.vvp

.PHONY: all rtl layout extracted plots datasheet mismatch test test-own test-rtl signoff crossed overload offset300 clean

all: rtl extracted
	signoff sim $(CONFIG) $(BENCHES) --corner tt -j $(JOBS) --out $(TYPICAL)
	@cat $(TYPICAL)/spec/table.md

rtl: $(RTL_VVP)

layout: $(GDS)

# the committed pictures of the drawn blocks
plots: layout
	$(PYTHON_EXE) doc/plots/layouts.py

build/gds/%.gds: layout/%.py
	@mkdir -p $(@D)
	$(PYTHON_EXE) $< $@

# the datasheet's tables and curves and the README's results: the extracted channel, the
# schematic's shorter benches and the model at the four corners, the mismatch runs, the
# controller's benches and the overload record
CORNERS := tt,slow_cold,slow_hot,fast_hot

# The power-down benches run at their rows' own corners, because --corner would also hold the
# typical-only row to its 1 uA at the other corners.
datasheet: rtl extracted overload mismatch
	git describe --always --dirty > build/datasheet.commit
	signoff sim $(CONFIG) ac noise hd3 supply stability function startup startup_enable recovery cm_step --corner $(CORNERS) -j $(JOBS) --out build/datasheet
	signoff sim $(CONFIG) ac noise hd3 supply stability --schematic --corner $(CORNERS) -j $(JOBS) --out build/datasheet_schematic
	signoff sim $(CONFIG) model --corner $(CORNERS) -j $(JOBS) --out build/datasheet_model
	signoff sim $(CONFIG) powerdown pd_step -j $(JOBS) --out build/datasheet_powerdown
	signoff sim $(CONFIG) logic flow -j $(JOBS) --out build/datasheet_logic
	python3 doc/plots/datasheet.py
	python3 doc/characteristics.py

# offset and settle over their fixed-seed mismatch samples at the four corners, extracted
mismatch: rtl extracted
	signoff sim $(CONFIG) offset settle --corner $(CORNERS) -j $(JOBS) --out build/datasheet_mismatch

# Magic's extraction writes every finger as a device; the channel simulates it merged
extracted: $(MERGED)

.SECONDARY: $(DRAWN:%=build/extracted/%.spice)

build/extracted/%.spice: build/gds/%.gds circuits/%.spice signoff/%.toml
	signoff extract signoff/$*.toml $*

build/merged/%.spice: build/extracted/%.spice benches/merge_fingers.py
	python3 benches/merge_fingers.py $< $@

# d_cosim loads this file, so it must hold vga_control alone as its top module
$(RTL_VVP): rtl/vga_control.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ $<

$(TB_VVP): rtl/vga_control.sv tb/vga_control_tb.sv tb/control_stimulus.svh
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -Itb -o $@ rtl/vga_control.sv tb/vga_control_tb.sv

test: test-own test-rtl signoff

test-own: layout
	python3 -m pytest -q -p no:cacheprovider -n $(JOBS) tests

test-rtl: $(TB_VVP)
	vvp -n $<

# the pending list is printed whatever the verdict
signoff: rtl extracted
	@status=0; for config in $(CONFIGS); do signoff run $$config -j $(JOBS) || status=1; done; \
	echo; echo "signoff/pending:"; cat signoff/pending; exit $$status

# crossings of the corners, outside CI, on the extracted blocks
CROSSED := slow_hot_high,fast_cold_low,slow_cold_bcs,slow_hot_bcs,fast_hot_wcs,fast_cold_wcs
CROSSED_BENCHES := ac noise hd3 supply stability cm_step startup startup_enable recovery powerdown pd_step

crossed: rtl extracted
	signoff sim benches/crossed.toml $(CROSSED_BENCHES) --corner $(CROSSED) --samples 0 -j $(JOBS) --out build/crossed

# long records outside CI, kept in doc/datasheet.rst
overload:
	signoff sim benches/records.toml overload --corner fast_hot --schematic --out build/overload

offset300: extracted
	signoff sim $(CONFIG) offset --corner tt,fast_hot --samples 300 -j $(JOBS) --out build/offset300

clean:
	rm -rf build
