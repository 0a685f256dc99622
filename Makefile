SHELL := /bin/bash
PYTHON ?= python3
PYTHON_EXE ?= $(PYTHON)
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all build test check signoff typical op-listings mismatch crossings burst-schematic layout layout-png datasheet-plots clean

all: build

include mk/seq.mk
include mk/model.mk

STB_COPIES := build/stb/citra_vi_diff_boost.spice build/stb/citra_ota_main_cm.spice build/stb/citra_ota_fb_cm.spice

build: seq model $(STB_COPIES) layout

# The differentiator's layout, drawn by Magic from the kit's device generators
layout: build/layout/citra_vi_diff.gds

build/layout/citra_vi_diff.gds: layout/citra_vi_diff.tcl
	rm -rf build/layout && mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc ../../layout/citra_vi_diff.tcl > magic.log 2>&1 || (tail -20 magic.log; exit 1)
	test -s $@

layout-png: doc/citra_vi_diff.png

doc/citra_vi_diff.png: build/layout/citra_vi_diff.gds layout/png.py
	$(PYTHON_EXE) layout/png.py $< $@

# stb bench copies, each with one loop's net split for a probe: the differentiator's first
# boost stage from the gates that it drives, and each amplifier's CM sense node from its
# error-pair gate
# The differentiator is drawn, so its copy is split in the netlist extracted from the layout
build/extracted/citra_vi_diff.spice: build/layout/citra_vi_diff.gds cells/citra_vi_diff.spice signoff/vi_diff.toml
	signoff extract signoff/vi_diff.toml citra_vi_diff
	test -s $@

build/stb/citra_vi_diff_boost.spice: build/extracted/citra_vi_diff.spice benches/break_loop.py
	mkdir -p $(@D)
	$(PYTHON) benches/break_loop.py $< citra_vi_diff a_p --gates --name citra_vi_diff_boost > $@.tmp
	mv $@.tmp $@

build/stb/citra_ota_main_cm.spice: cells/citra_ota_main.spice benches/break_loop.py
	mkdir -p $(@D)
	$(PYTHON) benches/break_loop.py $< citra_ota_main sense XMe_s --name citra_ota_main_cm > $@.tmp
	mv $@.tmp $@

build/stb/citra_ota_fb_cm.spice: cells/citra_ota_fb.spice benches/break_loop.py
	mkdir -p $(@D)
	$(PYTHON) benches/break_loop.py $< citra_ota_fb sense XMe_s --name citra_ota_fb_cm > $@.tmp
	mv $@.tmp $@

# README test command: unit tests, every sign-off configuration, then the open items
check: build
	$(PYTHON) -m pytest -q tests
	status=0; for config in $(SIGNOFF_CONFIGS); do signoff run $$config || status=1; done; \
	echo "=== signoff/pending"; cat signoff/pending; exit $$status

test:
	$(PYTHON) -m pytest -q tests

# The main job at typical: the whole filter with its sequencer
typical: build
	signoff sim signoff/citra.toml system --corner typical

signoff: build
	for config in $(SIGNOFF_CONFIGS); do signoff run $$config; done

# Operating points at slow_cold, the headroom corner, as the block benches write them
OP_BENCHES := bias_block:citra_bias amp_main:citra_ota_main amp_feedback:citra_ota_fb differentiator:citra_vi_diff
op-listings: build
	signoff sim signoff/citra.toml $(foreach pair,$(OP_BENCHES),$(firstword $(subst :, ,$(pair)))) --corner slow_cold -j 4 --out build/signoff/op > build/op.log; \
	if [ $$? -ge 2 ]; then cat build/op.log; exit 1; fi
	for pair in $(OP_BENCHES); do \
	    bench=$${pair%%:*}; cell=$${pair##*:}; \
	    cp build/signoff/op/spec/$$bench/slow_cold/op.txt doc/op/$$cell.slow_cold.txt || exit 1; \
	done

# A bench run that misses a row exits 1 and is still a record; an error (2 and above), or a
# bench and corner that printed no figures, stops the target.
define record_benches
	signoff sim $(1) $(2) --corner $(subst $(space),$(comma),$(3)) -j $(JOBS) $(4) --out build/signoff/$(5) > build/$(5).log; \
	status=$$?; if [ $$status -ge 2 ]; then cat build/$(5).log; exit 1; fi; \
	for bench in $(2); do for corner in $(3); do \
	    grep -q "^$$bench $$corner" build/$(5).log || { cat build/$(5).log; exit 1; }; \
	done; done
endef
space := $(subst ,, )
comma := ,
JOBS ?= 8

# Fixed-seed mismatch of the ac bench at typical and at the worst corner of rejection
MISMATCH_CORNERS := typical slow_hot
MISMATCH_SEED := 2026
mismatch: build
	mkdir -p build/mismatch
	$(call record_benches,signoff/citra.toml,ac,$(MISMATCH_CORNERS),--samples 30 --seed $(MISMATCH_SEED),mismatch/ac)
	grep "^ac .*mismatch" build/mismatch/ac.log

# Each block's bench on the schematics, and the ac and stb benches with the differentiator
# extracted, at the crossings of design/crossings.toml
CROSSINGS := fast_hot_low_supply slow_cold_high_supply slow_devices_low_rc fast_devices_high_rc
CROSSING_BLOCKS := bias_block amp_main amp_feedback differentiator
crossings: build
	mkdir -p build/crossings
	$(call record_benches,design/crossings.toml,$(CROSSING_BLOCKS),$(CROSSINGS),--schematic,crossings/blocks)
	$(call record_benches,design/crossings.toml,ac stb,$(CROSSINGS),,crossings/filter)
	grep -h "^[a-z_]* [a-z_]*: \|^row" build/crossings/blocks.log build/crossings/filter.log

# The burst bench at the five corners with every cell simulated from its schematic and wire loads.
# LVS refuses ideal capacitors in a drawn cell's schematic, so the differentiator's loaded copy is
# generated in build/wired; the undrawn cells carry their own.
BURST_CORNERS := typical slow_hot slow_cold fast_cold fast_hot

build/wired/citra_vi_diff.spice: cells/citra_vi_diff.spice design/wire_loads.py
	mkdir -p $(@D)
	$(PYTHON) -m design.wire_loads wired $< citra_vi_diff > $@.tmp
	mv $@.tmp $@

burst-schematic: JOBS = 4
burst-schematic: build build/wired/citra_vi_diff.spice
	$(call record_benches,signoff/citra.toml,burst,$(BURST_CORNERS),--schematic -D vi_diff_schematic=build/wired/citra_vi_diff.spice,burst_schematic)
	grep -h "^burst [a-z_]*: \|^row" build/burst_schematic.log

# The datasheet's curves from the records of one run of signoff/citra.toml (RUN, by default the
# last `make check` or `make signoff` here)
RUN ?= build/signoff/citra
datasheet-plots:
	$(PYTHON) doc/plots.py $(RUN) doc

clean:
	rm -rf build spec
