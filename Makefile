# plexbit: `make install` (venv + build into build/), `make test` (the sign-off ladder).
PY ?= .venv/bin/python

.PHONY: install build test update clean bench-char
install:
	bash scripts/install.sh

build:
	$(PY) -m plexbit.build

# refresh the committed views (libs.ref/: LEF, CDL, Liberty, Verilog), reports/lblc_compare.md
# and the README comparison table from a fresh build, extraction and characterisation
update:
	$(PY) -m plexbit.build --timing --update

test:
	$(PY) -m pytest -v -p no:cacheprovider --durations=20 --junitxml=build/ladder.xml tests

# what the Liberty characteriser costs: CPU seconds and ngspice runs per cell and corner
# (a benchmark, not a test; prints a table and writes build/bench_char/bench_char.md)
bench-char:
	$(PY) scripts/bench_char.py

clean:
	rm -rf build
