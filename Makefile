# rf16x16: benches, tests and sign-off

CONFIG := signoff/rf16x16.toml
CORNER ?= tt
PYTHON ?= python3

.PHONY: all check test signoff typical bench count ic clean

all: check

# the main job: the checkerboard written and read on the whole macro at typical
typical:
	signoff sim $(CONFIG) checkerboard --corner tt

# the test command of the project: measurement tests, then the whole sign-off
check: test signoff

test:
	$(PYTHON) -m pytest -q tests

signoff:
	@status=0; signoff run $(CONFIG) || status=$$?; \
	echo "Open rows (signoff/pending):"; cat signoff/pending; exit $$status

# one bench at one corner while designing: make bench BENCH=read_path CORNER=ss
bench:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

count:
	$(PYTHON) -m rfmeasure.netlist cells rf16x16 bitslice slice_read

ic:
	$(PYTHON) benches/inc/gen_array_ic.py

clean:
	rm -rf build
