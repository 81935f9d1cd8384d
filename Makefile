# spenfire build and checks

IVERILOG ?= iverilog
PYTHON ?= python3
MAGIC ?= magic
BUILD := build
# the crossings configuration is run by hand, never by CI
CONFIGS := signoff/spf_core.toml signoff/spenfire.toml

RTL_SOURCES := rtl/spf_ctrl.sv

.PHONY: all rtl generated layout pattern pytest signoff test trim-mc30 crossings rest event-charge clean

all: rtl generated layout

rtl: $(BUILD)/rtl/spf_ctrl.vvp

# spf_ctrl must be the only top, or ivlng stops on a NULL handle
$(BUILD)/rtl/spf_ctrl.vvp: $(RTL_SOURCES)
	mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -s spf_ctrl -o $@ $^

generated: tests/cases/pattern.inc

tests/cases/pattern.inc tests/cases/pattern.txt: tools/make_pattern.py
	$(PYTHON) tools/make_pattern.py tests/cases

layout: $(BUILD)/gds/spf_core.gds

# Magic exits 0 even when its script stops, so only a fresh GDS counts
$(BUILD)/gds/spf_core.gds: layout/spf_core.tcl
	mkdir -p $(dir $@)
	rm -f $@
	$(MAGIC) -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
	  layout/spf_core.tcl < /dev/null > $(BUILD)/gds/spf_core.log 2>&1
	@test -s $@ || { tail -n 5 $(BUILD)/gds/spf_core.log; echo "layout/spf_core.tcl wrote no GDS"; exit 1; }

# main job: the 100-event pattern at the typical corner
pattern: all
	signoff sim signoff/spenfire.toml pattern --corner tt

# outside CI: the trimmed charge with 30 fixed-seed samples at tt
trim-mc30: all
	signoff sim signoff/spenfire.toml trim --corner tt --samples 30 --out $(BUILD)/trim-mc30

# outside CI: charge per event at every code on the extracted core, dump held at the membrane
event-charge: layout
	signoff sim signoff/spenfire.toml event_charge --corner tt,ss_cold,ff_hot -j 1 --out $(BUILD)/event-charge

# outside CI: the whole neuron left free for 1 ms after a reset at ff_hot, leak off
rest: all
	signoff sim signoff/spenfire.toml rest --corner ff_hot --out $(BUILD)/rest

# outside CI: every block bench at the four corner crossings, on the schematic
CROSSING_BENCHES := unit mirror_step dac_headroom dac integ cmp_delay pulse cmpnoise follower
crossings: all
	signoff sim signoff/crossings.toml $(CROSSING_BENCHES) --corner ss_typ,ff_low,ss_bcs,ff_wcs \
	  --out $(BUILD)/crossings

pytest: all
	$(PYTHON) -m pytest -q tests

signoff: all
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

test: pytest signoff

clean:
	rm -rf $(BUILD)
