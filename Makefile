# Sneld divide-by-two

PYTHON ?= python3

.PHONY: tables test clean

tables:
	$(PYTHON) -m sneld.tables --corner tt --out build/tables

test:
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
