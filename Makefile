CONFIG := signoff/ladrix.toml
# the drawn blocks' own configurations first, then the channel's
CONFIGS := $(filter-out $(CONFIG) %.limits.toml,$(wildcard signoff/*.toml)) $(CONFIG)
BENCHES := ac noise hd3 offset settle supply function stability startup recovery cm_step
JOBS ?= $(shell nproc)
TYPICAL := build/typical

DRAWN := vga_ota vga_cmfb vga_array
GDS := $(DRAWN:%=build/gds/%.gds)
MERGED := $(DRAWN:%=build/merged/%.spice)
PYTHON_EXE ?= python3

RTL_VVP := build/rtl/vga_control.vvp
TB_VVP := build/rtl/vga_control_tb.vvp

.PHONY: all rtl layout extracted plots test test-own test-rtl signoff crossed clean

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

$(TB_VVP): rtl/vga_control.sv tb/vga_control_tb.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ $^

test: test-own test-rtl signoff

test-own: layout
	python3 -m pytest -q -p no:cacheprovider tests

test-rtl: $(TB_VVP)
	vvp -n $<

# the pending list is printed whatever the verdict
signoff: rtl extracted
	@status=0; for config in $(CONFIGS); do signoff run $$config -j $(JOBS) || status=1; done; \
	echo; echo "signoff/pending:"; cat signoff/pending; exit $$status

# crossings of the corners, outside CI, on the extracted blocks
CROSSED := slow_hot_high,fast_cold_low,slow_cold_bcs,slow_hot_bcs,fast_hot_wcs,fast_cold_wcs
CROSSED_BENCHES := ac noise hd3 supply stability cm_step startup recovery

crossed: rtl extracted
	signoff sim benches/crossed.toml $(CROSSED_BENCHES) --corner $(CROSSED) --samples 0 -j $(JOBS) --out build/crossed

clean:
	rm -rf build
