PYTHON ?= python3
CONFIG := signoff/siltagclock.toml
BUILD := build

.PHONY: setup tables characterise cosim loop test clean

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

# MAIN JOB: CALIBRATION LOOP AT TYPICAL
loop: setup cosim
	signoff sim $(CONFIG) loop --corner tt

# TESTS AND SIGN-OFF
test: setup cosim
	$(PYTHON) -m pytest -q tests
	signoff run $(CONFIG); status=$$?; echo "--- signoff/pending"; cat signoff/pending; exit $$status

clean:
	rm -rf $(BUILD)
