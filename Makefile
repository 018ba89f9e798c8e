PYTHON ?= python3
CONFIG := signoff/siltagclock.toml
CORE := signoff/core.toml
BUILD := build
JOBS ?= $(shell nproc)

.PHONY: setup tables characterise cosim layout loop loop-timing test crossings mismatch clean

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# SIZING TABLES
tables:
	$(PYTHON) scripts/gmid.py --out tables --work $(BUILD)/gmid
	$(PYTHON) scripts/delay_table.py --out tables --work $(BUILD)/delay

# CHARACTERISATION AT TYPICAL
characterise:
	$(PYTHON) scripts/char_ref.py --work $(BUILD)/char_ref
	$(PYTHON) scripts/char_ring.py --work $(BUILD)/char_ring

# LOGIC FOR THE LOOP BENCH
cosim: $(BUILD)/cosim/loop.vvp

$(BUILD)/cosim/loop.vvp: benches/loop_top.sv rtl/tagclock_cal.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $^

# DRAWN CORE
# Magic's netlist of the core is reduced (fingers merged, dummies dropped, resistor bodies' capacitance
# on their ends, capacitors summed per pair of nets with their coupling kept) for the benches.
layout: $(BUILD)/extracted/core_reduced.spice

$(BUILD)/gds/core.gds: layout/*.py
	$(PYTHON) layout/core.py $@

# Magic's own .ext and netlist name the body of each resistor, whose capacitance goes to its ends.
MAGIC := $(BUILD)/signoff/core_extract.extract.core/cells/core

$(BUILD)/extracted/core_reduced.spice: $(BUILD)/gds/core.gds layout/extract.toml cells/core.spice cells/ref.spice cells/rstring.spice cells/ring.spice siltagclock/reduce.py
	signoff extract layout/extract.toml core
	$(PYTHON) -m siltagclock.reduce $(BUILD)/extracted/core.spice $@ $(MAGIC)/flat.ext $(MAGIC)/flat.spice

# MAIN JOB: CALIBRATION LOOP AT TYPICAL
loop: setup cosim layout
	signoff sim $(CONFIG) loop --corner tt

# LOOP TIMING, OUTSIDE CI
# The loop at tt in four decks that differ from the main job in timing alone, recorded in
# doc/failures.rst: RSTN at 21 us, the first CAL edge at 43 us, the logic high at VDDD, and EN at
# 2.1 us (the deck that stopped before the restorer had its latch capacitors).
LOOP_TIMING := rstn_21us:rstn_at=21e-6 cal_43us:cal_at=43e-6 high_at_vddd:high_share=1 en_2p1us:en_at=2.1e-6

loop-timing: setup cosim layout
	mkdir -p $(BUILD)/loop-timing
	pids=""; for case in $(LOOP_TIMING); do \
	  signoff sim --out $(BUILD)/loop-timing/$${case%%:*} $(CONFIG) loop --corner tt --at $${case#*:} \
	    > $(BUILD)/loop-timing/$${case%%:*}.log 2>&1 & pids="$$pids $$!"; \
	done; status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	grep -H "error_pct\|trim_final\|analysis_s\|rror" $(BUILD)/loop-timing/*.log; exit $$status

# TESTS AND SIGN-OFF
# The drawn core's configuration runs beside the long one on one of the eight cores, so that no
# ngspice run waits for a core: the three loop runs, listed first, hold three of the other seven.
# The reference's saturation margins follow on that core. No row of the specification reads them,
# so signoff sim runs their bench at each corner and siltagclock.margins judges the 100 mV budget.
# The measurement tests run on that core too, and are judged at the end with the rest.
MARGINS := $(BUILD)/margins

test: setup cosim layout
	$(PYTHON) -m pytest -q tests > $(BUILD)/pytest.log 2>&1 & tests=$$!; \
	rm -rf $(MARGINS); ( signoff run -j 1 $(CORE) > $(BUILD)/core.signoff.log 2>&1; core_status=$$?; \
	  signoff sim -j 1 --out $(MARGINS) $(CONFIG) margins --corner tt,ss_cold,ff_hot > $(BUILD)/margins.log 2>&1 \
	    && $(PYTHON) -m siltagclock.margins judge $(MARGINS) >> $(BUILD)/margins.log 2>&1; \
	  margins_status=$$?; [ $$core_status -eq 0 ] && [ $$margins_status -eq 0 ] ) & core=$$!; \
	signoff run -j 7 $(CONFIG); status=$$?; \
	wait $$core; core_status=$$?; cat $(BUILD)/core.signoff.log; \
	echo "--- reference margins"; cat $(BUILD)/margins.log; \
	echo "--- signoff/pending"; cat signoff/pending; \
	wait $$tests; tests_status=$$?; echo "--- measurement tests"; cat $(BUILD)/pytest.log; \
	[ $$status -eq 0 ] && [ $$core_status -eq 0 ] && [ $$tests_status -eq 0 ]

# CROSSINGS AND MISMATCH, OUTSIDE CI
crossings: setup cosim layout
	signoff sim -j $(JOBS) --samples 0 --out $(BUILD)/crossings/low crossings/crossings.toml trim drift pull startup --corner ff_bcs_hot_low
	signoff sim -j $(JOBS) --samples 0 --out $(BUILD)/crossings/passives crossings/crossings.toml trim drift --corner ff_wcs,ss_bcs
	signoff sim -j $(JOBS) --samples 0 --out $(BUILD)/crossings/skew crossings/crossings.toml trim --corner sf_low,fs_low,ss_cold_2v5
	for corner in sf_cold sf_hot fs_cold fs_hot; do \
	  $(PYTHON) scripts/char_ring.py --corner $$corner --trip-only --codes 0 128 --work $(BUILD)/crossings/trip || exit 1; \
	done

mismatch: setup cosim layout
	signoff sim -j $(JOBS) --out $(BUILD)/mismatch crossings/mismatch.toml drift pull --corner tt --samples 10

clean:
	rm -rf $(BUILD)
