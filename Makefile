PYTHON ?= python3

.PHONY: all test clean

all:

test:
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
