# passram: the main job is the whole macro at the typical corner; `make test` is what CI runs.
SIGNOFF ?= signoff
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all macro macro16 generated check-generated test pytest signoff setup clean layout slice-plot crossings

all: macro

macro: generated layout
	$(SIGNOFF) sim signoff/passram.toml macro --corner tt

macro16: generated layout
	$(SIGNOFF) sim benches/macro16.toml macro16 --corner tt

generated:
	$(PYTHON) netlist/levels.py
	$(PYTHON) benches/stimulus.py

check-generated: generated
	git diff --exit-code -- netlist benches/stimulus

test: check-generated layout pytest signoff

layout:
	$(PYTHON) layout/column_slice.py

slice-plot: layout
	$(PYTHON) layout/plot_slice.py

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do \
		echo "== $(SIGNOFF) run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done

# outside CI: each block's shortest bench at the crossings of the ranges, two runs at a time
crossings: layout
	$(PYTHON) benches/crossings.py

setup:
	$(PYTHON) -m pip install -r requirements.txt

clean:
	rm -rf build
