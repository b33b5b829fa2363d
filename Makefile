PYTHON ?= python3
CONFIG := signoff/mounch.toml

.PHONY: all deps cosim test whole cpu-rate clean

all: cosim

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy scipy pytest

cosim:
	$(MAKE) -f rtl/Makefile cosim

test: deps cosim
	$(PYTHON) -m pytest -q tests
	tests/logic/run.sh

# Whole circuit at the typical corner, printing gain and rejection
whole: deps cosim
	signoff sim $(CONFIG) whole --corner typical

# CPU seconds per simulated ns of the power bench (0.15 us of the whole IP)
cpu-rate: deps
	$(PYTHON) benches/cpu_rate.py $(CONFIG) power 150

clean:
	rm -rf build
