# Sneld divide-by-two

PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
CORNER ?= tt
FIN ?= 40.32e9

.PHONY: lock tables tune layout layout-plot unit test clean

lock:
	$(PYTHON) benches/lock.py --corner $(CORNER) --fin $(FIN) --plot build/lock_$(CORNER).png

tables:
	$(PYTHON) -m sneld.tables --corner tt --out build/tables

tune:
	$(PYTHON) benches/tune.py --corner $(CORNER)

layout:
	$(KLAYOUT_PYTHON) layout/core.py

layout-plot: layout
	$(PYTHON) layout/plot.py

unit:
	$(PYTHON) -m pytest -q tests

test: unit
	signoff run signoff/sneld.toml

clean:
	rm -rf build
