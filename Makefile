# plexbit: `make install` (venv + build into build/), `make test` (the sign-off ladder).
PY ?= .venv/bin/python

.PHONY: install build test update clean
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

clean:
	rm -rf build
