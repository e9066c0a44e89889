# Sneld divide-by-two

PYTHON ?= python3
CORNER ?= tt
CORNERS ?= tt ss_cold ss_hot ff_hot ss_cold_hv ff_cold_hv ff_hot_lv ff_wcs ss_bcs
FIN ?= 40.32e9

.PHONY: lock tables tune crossings unit test clean

lock:
	$(PYTHON) benches/lock.py --corner $(CORNER) --fin $(FIN) --plot build/lock_$(CORNER).png

tables:
	$(PYTHON) -m sneld.tables --corner tt --out build/tables

tune:
	for corner in $(CORNERS); do $(PYTHON) benches/tune.py --corner $$corner || exit 1; done

crossings:
	$(PYTHON) benches/crossings.py

unit:
	$(PYTHON) -m pytest -q tests

test: unit
	signoff run signoff/sneld.toml

clean:
	rm -rf build
