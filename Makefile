PDK_ROOT ?= /opt/pdk
KIT := ihp-sg13g2
MAGICRC := $(PDK_ROOT)/$(KIT)/libs.tech/magic/$(KIT).magicrc
export PDK_ROOT
export KLAYOUT_PATH := $(PDK_ROOT)/$(KIT)/libs.tech/klayout

MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
KLAYOUT := klayout -zz
SHELL := /bin/bash

EMITTERS := 1 2 3
CELLS := $(sort $(basename $(notdir $(wildcard layout/cells/*.tcl))))
LIBRARY := $(wildcard layout/lib/*.tcl) layout/build.tcl
DEVICES := build/devices/npn13g2.gds

.PHONY: all devices layouts schematics check test signoff pending clean

include checks/kit_lvs.mk
.DELETE_ON_ERROR:

all: layouts schematics

# device views

devices: $(DEVICES)

$(DEVICES): layout/devices/npn13g2.py
	@mkdir -p $(@D)
	$(KLAYOUT) -rd output=$@ -rd nx="$(EMITTERS)" -rd kit=$(KIT) -r $<

# leaf layouts

layouts: $(CELLS:%=build/gds/%.gds)

build/gds/%.gds: layout/cells/%.tcl $(LIBRARY) $(DEVICES)
	@mkdir -p build/logs
	@echo "layout $*"
	@CELL=$* $(MAGIC) layout/build.tcl > build/logs/$*.build.log 2>&1 \
		|| { grep -h "^build:" build/logs/$*.build.log; exit 1; }
	@test -s $@

# schematics are committed; this writes them again from their generator

schematics:
	tclsh schematic/leaves.tcl schematic

# tests and sign-off

SUITES := \
	"tclsh tests/order.test" \
	"tclsh tests/schematics.test" \
	"tclsh tests/devices.test" \
	"tclsh tests/runner.test" \
	"bash tests/kit_lvs.test" \
	"env TEST=tests/generators.test $(MAGIC) tests/in_magic.tcl"

test: $(DEVICES) layouts
	@mkdir -p build/check
	tclsh tests/run.tcl $(SUITES) | tee build/check/tests.txt; exit $${PIPESTATUS[0]}

# only SIGNOFF PASS is signed off; OPEN means that all that fails is pending
signoff: layouts
	@mkdir -p build/check
	signoff run signoff/mixer.toml | tee build/check/signoff.log; exit $${PIPESTATUS[0]}
	@tail -n 1 build/check/signoff.log | grep -Eq '^SIGNOFF (PASS|OPEN)' \
		&& echo "signoff: 1 passed, 0 failed" > build/check/signoff.txt

pending:
	@echo "signoff/pending:"
	@grep -v '^#' signoff/pending

check: all
	@rm -rf build/check
	$(MAKE) test
	$(MAKE) --no-print-directory kit-lvs | tee build/check/kit_lvs.log; exit $${PIPESTATUS[0]}
	@echo "kit_lvs: $$(grep -c ': match$$' build/check/kit_lvs.log) passed, $$(grep -c 'MISMATCH' build/check/kit_lvs.log) failed" \
		> build/check/kit_lvs.txt
	$(MAKE) signoff
	$(MAKE) pending
	@cat build/check/*.txt | awk '/^[a-z_]+: [0-9]+ passed, [0-9]+ failed$$/ \
		{ passed += $$2; failed += $$4 } END { printf "check: %d passed, %d failed\n", passed, failed; exit failed > 0 }'

clean:
	rm -rf build
