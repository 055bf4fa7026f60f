# rf16x16: benches, tests and sign-off

SHELL := /bin/bash
CONFIG := signoff/rf16x16.toml
SLICE_CONFIG := signoff/slice_read.toml
COLUMN_CONFIG := signoff/bitslice.toml
CORNER ?= tt
PYTHON ?= python3

.PHONY: all check test signoff typical bench count ic layout pictures clean model-params records datasheet pin-timing lint

all: check

# the main job: the checkerboard written and read on the whole macro at typical
typical: layout
	signoff sim $(CONFIG) checkerboard --corner tt

PDK_ROOT ?= /opt/pdk
KLAYOUT_ENV := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

# the drawn read slice and the column built on it (bitcell and write driver first), into build/layout
layout:
	mkdir -p build/layout
	$(KLAYOUT_ENV) klayout -zz -r layout/slice_read.py
	$(KLAYOUT_ENV) klayout -zz -r layout/bitcell.py
	$(KLAYOUT_ENV) klayout -zz -r layout/write_driver.py
	$(KLAYOUT_ENV) klayout -zz -r layout/bitslice.py

# the committed pictures of the drawn slice and column, from the GDS that make layout writes
pictures: layout
	$(KLAYOUT_ENV) klayout -zz -r layout/slice_read_png.py
	$(KLAYOUT_ENV) klayout -zz -r layout/bitslice_png.py

# the test command of the project: measurement tests, the controller's lint, the drawn blocks, then the whole sign-off
check: test lint signoff

test:
	$(PYTHON) -m pytest -q tests

lint:
	verilator --lint-only -Wall rtl/replay_ctrl.sv

# The three configurations run at once, the drawn slice and the drawn column on one core each beside the
# macro's runs, and all three must pass outright.
signoff: layout
	@mkdir -p build; status=0; \
	signoff run $(SLICE_CONFIG) -j 1 > build/signoff_slice_read.log 2>&1 & slice=$$!; \
	signoff run $(COLUMN_CONFIG) -j 1 > build/signoff_bitslice.log 2>&1 & column=$$!; \
	signoff run $(CONFIG) 2>&1 | tee build/signoff_rf16x16.log; test $${PIPESTATUS[0]} -eq 0 || status=1; \
	wait $$slice || status=1; wait $$column || status=1; \
	for name in slice_read bitslice; do echo "== $$name"; cat build/signoff_$$name.log; \
		tail -n 1 build/signoff_$$name.log | grep -qE "^SIGNOFF PASS( |$$)" || { echo "$$name is not SIGNOFF PASS"; status=1; }; done; \
	tail -n 1 build/signoff_rf16x16.log | grep -qE "^SIGNOFF PASS( |$$)" || { echo "rf16x16 is not SIGNOFF PASS"; status=1; }; \
	echo "Open rows (signoff/pending):"; if [ -s signoff/pending ]; then cat signoff/pending; else echo "none"; fi; exit $$status

# one bench at one corner while designing: make bench BENCH=read_path CORNER=ss
bench:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# the model's parameters at tt, measured on the blocks, as the copy that the logic benches use
model-params:
	signoff sim $(CONFIG) model --corner tt --out build/model-params
	cp build/model-params/spec/model/tt/rf16x16_params.svh model/rf16x16_params.svh

# long records on the model with the replay controller, at tt and ss, into doc/records
records:
	signoff sim $(CONFIG) model --corner tt --out build/records/tt
	signoff sim $(CONFIG) model --corner ss --out build/records/ss
	$(PYTHON) model/records.py build/records doc/records

# the macro's setup, hold and clock-to-output at ss and ff, for the controller's flow
pin-timing:
	$(PYTHON) benches/pin_timing.py

# the datasheet's plots and results table from the last sign-off run: make datasheet RUN="commit abc1234"
datasheet:
	$(PYTHON) doc/datasheet_plots.py build/signoff/rf16x16 "$(RUN)"
	$(PYTHON) doc/results_table.py "$(RUN)"

count:
	$(PYTHON) -m rfmeasure.netlist cells rf16x16 bitslice slice_read

ic:
	$(PYTHON) benches/inc/gen_array_ic.py
	$(PYTHON) benches/inc/gen_checkerboard.py

clean:
	rm -rf build
