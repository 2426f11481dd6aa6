TIMING_DIR := build/timing

.PHONY: timing timing-test

# one ngspice thread and one run at a time, so the times stand for one CI core
define timing_run
cd $(TIMING_DIR) && PDK_ROOT=$(PDK_ROOT) PDK=ihp-sg13g2 OMP_NUM_THREADS=1 \
	/usr/bin/time -v -o $(1).time ngspice -b $(CURDIR)/bench/timing/$(1).cir > $(1).log 2>&1
grep -E 'Elapsed|User time|System time' $(TIMING_DIR)/$(1).time
tclsh bench/timing/tones.tcl $(TIMING_DIR)/$(1).dat $(2) $(3) > $(TIMING_DIR)/$(1).figures
cat $(TIMING_DIR)/$(1).figures
endef

$(TIMING_DIR)/gilbert_flat.spice: bench/timing/gilbert_flat.tcl
	tclsh bench/timing/gilbert_flat.tcl $(TIMING_DIR)

$(TIMING_DIR)/.spiceinit: $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit
	mkdir -p $(TIMING_DIR)
	cp $< $@

timing: $(TIMING_DIR)/gilbert_flat.spice $(TIMING_DIR)/.spiceinit
	ngspice --version | grep -m1 ngspice
	nproc
	$(call timing_run,tran_if10m_tmax4p,10e6,2.475e9)
	$(call timing_run,tran_if10m_tmax10p,10e6,2.475e9)
	$(call timing_run,tran_if20m_tmax10p,20e6,2.465e9)

timing-test:
	tclsh tests/timing_tones.test
