# spenfire build and checks

IVERILOG ?= iverilog
PYTHON ?= python3
BUILD := build
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

RTL_SOURCES := rtl/spf_ctrl.sv

.PHONY: all rtl generated pattern pytest signoff test clean

all: rtl generated

rtl: $(BUILD)/rtl/spf_ctrl.vvp

# spf_ctrl must be the only top, or ivlng stops on a NULL handle
$(BUILD)/rtl/spf_ctrl.vvp: $(RTL_SOURCES)
	mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -s spf_ctrl -o $@ $^

generated: benches/readback.sp tests/cases/pattern.inc

benches/readback.sp: tools/make_readback.py
	$(PYTHON) tools/make_readback.py $@

tests/cases/pattern.inc tests/cases/pattern.txt: tools/make_pattern.py
	$(PYTHON) tools/make_pattern.py tests/cases

# main job: the 100-event pattern at the typical corner
pattern: all
	signoff sim signoff/spenfire.toml pattern --corner tt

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
