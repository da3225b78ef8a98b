# passram: the main job is the whole macro at the typical corner; `make test` is what CI runs.
SIGNOFF ?= signoff
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
# signoff's slots; the macro and model commands share two extra slots for the processes they run
# beside their first (passram/slots.py), so that no more than eight ngspice processes run at once
# (doc/ci_cost.rst)
SLOTS ?= 6

.PHONY: all macro macro16 inputs generated check-generated test pytest signoff setup clean layout slice-plot datasheet-plots crossings

all: macro

# signoff prints the figures when the command ends, so each part's progress line is followed from its log
macro: generated layout
	@echo "$(SIGNOFF) sim signoff/passram.toml macro --corner tt --out build/macro_tt"
	@$(SIGNOFF) sim signoff/passram.toml macro --corner tt --out build/macro_tt & sim=$$!; \
	tail -F -n +1 --pid=$$sim build/macro_tt/spec/macro/tt/progress.log 2>/dev/null & \
	wait $$sim; status=$$?; wait; exit $$status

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

datasheet-plots:
	$(PYTHON) doc/plot_datasheet.py --signoff build/signoff/passram

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do \
		echo "== $(SIGNOFF) run $$config"; \
		$(SIGNOFF) run -j $(SLOTS) $$config || exit 1; \
	done

# outside CI: setup and hold of the inputs and a 1 ns clock low time at every corner, for the datasheet
inputs: generated layout
	@for corner in tt ss ff sf fs; do \
		$(SIGNOFF) sim benches/inputs.toml inputs shortlow --corner $$corner --out build/inputs_$$corner \
			> build/inputs_$$corner.log 2>&1 & \
	done; wait
	@grep -h "^row\|did not bracket" build/inputs_*.log

# outside CI: each block's shortest bench at the crossings of the ranges, two runs at a time
crossings: layout
	$(PYTHON) benches/crossings.py

setup:
	$(PYTHON) -m pip install -r requirements.txt

clean:
	rm -rf build
