# Sneld divide-by-two

PYTHON ?= python3
CORNER ?= tt
CORNERS ?= tt ss_cold ss_hot ff_hot ss_cold_hv ff_cold_hv ff_hot_lv ff_wcs ss_bcs
FIN ?= 40.32e9

.PHONY: lock tables tune crossings layout layout-bias layout-input layout-buffer layout-decap layout-sneld antenna spacing extract layout-plot datasheet unit test clean

lock: extract
	$(PYTHON) benches/lock.py --corner $(CORNER) --fin $(FIN) --plot build/lock_$(CORNER).png

tables:
	$(PYTHON) -m sneld.tables --corner tt --out build/tables

tune: extract
	for corner in $(CORNERS); do $(PYTHON) benches/tune.py --corner $$corner || exit 1; done

crossings: extract
	$(PYTHON) benches/crossings.py

layout: layout-bias layout-input layout-buffer layout-decap
	$(PYTHON) layout/core.py

layout-bias:
	$(PYTHON) layout/bias.py

layout-input:
	$(PYTHON) layout/input.py

layout-buffer:
	$(PYTHON) layout/buffer.py

layout-decap:
	$(PYTHON) layout/decap.py

layout-sneld: layout
	$(PYTHON) layout/sneld.py

antenna: layout-sneld
	$(PYTHON) layout/antenna.py

spacing: layout-sneld
	$(PYTHON) layout/spacing.py

extract: layout-sneld
	signoff extract signoff/core.toml -D fingers=
	$(PYTHON) layout/fingers.py build/extracted/sneld_core.spice build/extracted/sneld_core_fingers.spice
	signoff extract signoff/bias.toml -D fingers=
	$(PYTHON) layout/fingers.py build/extracted/sneld_bias.spice build/extracted/sneld_bias_fingers.spice
	signoff extract signoff/input.toml
	signoff extract signoff/buffer.toml -D fingers=
	$(PYTHON) layout/fingers.py build/extracted/sneld_buffer.spice build/extracted/sneld_buffer_fingers.spice
	signoff extract signoff/decap.toml
	signoff extract signoff/macro.toml -D fingers=
	$(PYTHON) layout/fingers.py build/extracted/sneld_drawn.spice build/extracted/sneld_drawn_fingers.spice

layout-plot: layout-sneld
	$(PYTHON) layout/plot.py

datasheet: extract layout-plot
	$(PYTHON) doc/datasheet.py

unit: layout
	$(PYTHON) -m pytest -q tests

test: unit extract
	$(PYTHON) layout/antenna.py
	$(PYTHON) layout/spacing.py
	signoff run signoff/sneld.toml
	signoff run signoff/core.toml
	signoff run signoff/bias.toml
	signoff run signoff/input.toml
	signoff run signoff/buffer.toml
	signoff run signoff/decap.toml
	signoff run signoff/macro.toml

clean:
	rm -rf build
