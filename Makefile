PDK_ROOT ?= /opt/pdk
KIT := ihp-sg13g2
MAGICRC := $(PDK_ROOT)/$(KIT)/libs.tech/magic/$(KIT).magicrc
export PDK_ROOT
export KLAYOUT_PATH := $(PDK_ROOT)/$(KIT)/libs.tech/klayout

MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
KLAYOUT := bash layout/klayout.sh -zz
SHELL := /bin/bash

EMITTERS := 1 2 3
CELLS := $(sort $(basename $(notdir $(wildcard layout/cells/*.tcl))))
LIBRARY := $(wildcard layout/lib/*.tcl) layout/build.tcl
DEVICES := build/devices/npn13g2.gds

.PHONY: all devices layouts schematics check test ring-check leaf-values leaf-table signoff mixer-hand mixer-plots mixer-caps pending clean

# the included files hold rules of their own, and plain make must still build
# the library
.DEFAULT_GOAL := all

KIT_LVS_CELLS := $(CELLS)
include checks/kit_lvs.mk
include bench/timing/timing.mk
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

SCHEMATIC_GENERATORS := schematic/leaves.tcl schematic/rppd_array.tcl schematic/cmim_bank.tcl schematic/mixer.tcl schematic/lna.tcl

schematics:
	for generator in $(SCHEMATIC_GENERATORS); do tclsh $$generator schematic || exit 1; done

# tests and sign-off

SUITES := \
	"tclsh tests/order.test" \
	"tclsh tests/schematics.test" \
	"tclsh tests/devices.test" \
	"tclsh tests/runner.test" \
	"bash tests/kit_lvs.test" \
	"tclsh tests/ring_check.test" \
	"env TEST=tests/generators.test $(MAGIC) tests/in_magic.tcl" \
	"env TEST=tests/rppd_array.test $(MAGIC) tests/in_magic.tcl" \
	"env TEST=tests/cmim_bank.test $(MAGIC) tests/in_magic.tcl" \
	"tclsh tests/hand_check.test" \
	"tclsh tests/timing_tones.test" \
	"tclsh tests/measure.test" \
	"tclsh tests/mixer_benches.test" \
	"tclsh tests/mixer_hand.test" \
	"tclsh tests/studies.test" \
	"tclsh tests/lna_feasibility.test" \
	"bash tests/default_goal.test" \
	"tclsh tests/view.test" \
	"tclsh tests/net_caps.test"

test: $(DEVICES) layouts
	@mkdir -p build/check
	tclsh tests/run.tcl $(SUITES) | tee build/check/tests.txt; exit $${PIPESTATUS[0]}

# every ringed cell holds one closed ring tied to VSS, and the ring of a
# cell with HBTs holds every emitter within RING_REACH_UM of it
RING_CELLS := $(filter-out cmim_bank cmim_bank_lo cmim_bank_r1c1 rppd_array_n4_bare,$(CELLS))
HBT_CELLS := $(filter hbt_pair% gilbert_quad% rows_bias mixer,$(CELLS))
RING_REACH_UM := 30

ring-check: layouts
	@mkdir -p build/check
	@passed=0; failed=0; \
	for cell in $(RING_CELLS); do \
		reach=; \
		case " $(HBT_CELLS) " in *" $$cell "*) reach="--within $(RING_REACH_UM)";; esac; \
		if $${PYTHON_EXE:-python3} checks/ring_check.py build/gds/$$cell.gds $$cell $$reach; then \
			passed=$$((passed + 1)); else failed=$$((failed + 1)); fi; \
	done; \
	echo "ring_check: $$passed passed, $$failed failed" | tee build/check/ring_check.txt; \
	test $$failed -eq 0

# leaf values at the typical corner on the extracted netlists, each against
# its hand value
LEAF_DECKS := nmos_mirror rppd_value cmim_value
LEAF_CELLS := nmos_mirror rppd_array rppd_array_degen cmim_bank cmim_bank_lo

leaf-values: layouts
	@mkdir -p build/leaf build/check
	signoff extract signoff/mixer.toml $(LEAF_CELLS)
	@rm -f build/leaf/figures.txt
	@for deck in $(LEAF_DECKS); do \
		mkdir -p build/leaf/$$deck; \
		cp $(PDK_ROOT)/$(KIT)/libs.tech/ngspice/.spiceinit build/leaf/$$deck/; \
		(cd build/leaf/$$deck && PDK=$(KIT) OMP_NUM_THREADS=1 ngspice -b $(CURDIR)/bench/leaf/$$deck.cir > run.log 2>&1) \
			|| { echo "leaf-values: $$deck failed, see build/leaf/$$deck/run.log"; exit 1; }; \
		grep -E '^[a-z_0-9]+\.[a-z_0-9]+ = ' build/leaf/$$deck/run.log >> build/leaf/figures.txt; \
	done
	@cat build/leaf/figures.txt
	tclsh bench/leaf/hand_check.tcl build/leaf/figures.txt 0.02 nmos_mirror rppd_array rppd_array_degen cmim_bank \
		| tee build/leaf/hand_check.txt; exit $${PIPESTATUS[0]}
	@tail -n 1 build/leaf/hand_check.txt > build/check/hand_check.txt

# only SIGNOFF PASS is signed off; OPEN means that all that fails is pending
signoff: layouts
	@mkdir -p build/check
	signoff run signoff/mixer.toml | tee build/check/signoff.log; exit $${PIPESTATUS[0]}
	@tail -n 1 build/check/signoff.log | grep -Eq '^SIGNOFF (PASS|OPEN)' \
		&& echo "signoff: 1 passed, 0 failed" > build/check/signoff.txt

# capacitance of the mixer's differential nets after extraction (doc/mixer.rst,
# Layout)
mixer-caps: build/gds/mixer.gds
	signoff extract signoff/mixer.toml mixer
	tclsh bench/mixer/net_caps.tcl build/extracted/mixer.spice OUTP,OUTN LOBP,LOBN LOP,LON QEP,QEN IFP,IFN \
		LOBP,LOBN/OUTP,OUTN LOBP,LOBN/QEP,QEN QEP,QEN/OUTP,OUTN

# the mixer's typical figures of the sign-off run against hand values
mixer-hand:
	@mkdir -p build/check
	signoff sim signoff/mixer.toml output_pole --corner typical --samples 0
	tclsh bench/mixer/hand_check.tcl build/signoff/mixer/spec schematic build/signoff/mixer.sim.output_pole/spec \
		| tee build/check/mixer_hand.log; exit $${PIPESTATUS[0]}
	@tail -n 1 build/check/mixer_hand.log > build/check/mixer_hand.txt

# doc/mixer_gain.png and doc/mixer_compression.png from the last sign-off run
# (needs gnuplot; not part of make check)
mixer-plots:
	@command -v gnuplot > /dev/null \
		|| { echo "mixer-plots: gnuplot is not installed (Debian package gnuplot-nox)" >&2; exit 1; }
	tclsh bench/mixer/plot.tcl build/signoff/mixer/spec doc

pending:
	@echo "signoff/pending:"
	@grep -v '^#' signoff/pending

# doc/leaves.rst from the last check
leaf-table:
	$${PYTHON_EXE:-python3} doc/leaf_table.py > doc/leaves.rst

check: all
	@rm -rf build/check
	$(MAKE) test
	$(MAKE) --no-print-directory kit-lvs | tee build/check/kit_lvs.log; exit $${PIPESTATUS[0]}
	@tail -n 1 build/check/kit_lvs.log | sed 's/, [0-9]* pending$$//' > build/check/kit_lvs.txt
	$(MAKE) --no-print-directory ring-check
	$(MAKE) --no-print-directory leaf-values
	$(MAKE) signoff
	$(MAKE) --no-print-directory mixer-hand
	$(MAKE) pending
	@cat build/check/*.txt | awk '/^[a-z_]+: [0-9]+ passed, [0-9]+ failed$$/ \
		{ passed += $$2; failed += $$4 } END { printf "check: %d passed, %d failed\n", passed, failed; exit failed > 0 }'

clean:
	rm -rf build
