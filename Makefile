# passram: the main job is the whole macro at the typical corner; `make test` is what CI runs.
SIGNOFF ?= signoff
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
# signoff's slots; the macro and model commands share two extra slots for the processes they run
# beside their first (passram/slots.py), so that no more than eight ngspice processes run at once
# (doc/ci_cost.rst)
SLOTS ?= 6

.PHONY: all macro macro16 inputs generated check-generated test pytest signoff setup clean layout slice-plot datasheet-plots crossings drv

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
	$(PYTHON) benches/drv_block.py

check-generated: generated
	git diff --exit-code -- netlist benches/stimulus benches/drv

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

# outside CI: 8 DRV blocks at each corner, then 64 blocks at the corner where their mean is highest at
# -40, 27 and 125 C, and the Gumbel fit of the block maxima (doc/retention.rst). Every run starts from
# an empty build/drv because the fit fails on a block that it did not expect. A block whose gear ramp
# stopped on a time step is run again from its own deck with the trapezoidal rule (benches/drv_rerun.py),
# and the fit names it.
DRV_JOBS ?= 4
drv: generated
	rm -rf build/drv
	mkdir -p build/drv
	@for corner in tt ss ff sf fs; do \
		echo "$(SIGNOFF) sim signoff/passram.toml drv --corner $$corner --samples 8 -j $(DRV_JOBS) --out build/drv/survey_$$corner"; \
		$(SIGNOFF) sim signoff/passram.toml drv --corner $$corner --samples 8 -j $(DRV_JOBS) \
			--out build/drv/survey_$$corner > build/drv/survey_$$corner.log 2>&1 || \
		$(PYTHON) benches/drv_rerun.py build/drv/survey_$$corner >> build/drv/survey_$$corner.log 2>&1 || exit 1; \
	done
	@corner=$$($(PYTHON) -m passram.gumbel build/drv --corner) || exit 1; \
	for temp in -40 27 125; do \
		echo "$(SIGNOFF) sim signoff/passram.toml drv --corner $$corner --samples 64 --at temp=$$temp -j $(DRV_JOBS) --out build/drv/temp_$$temp"; \
		$(SIGNOFF) sim signoff/passram.toml drv --corner $$corner --samples 64 --at temp=$$temp -j $(DRV_JOBS) \
			--out build/drv/temp_$$temp > build/drv/temp_$$temp.log 2>&1 || \
		$(PYTHON) benches/drv_rerun.py build/drv/temp_$$temp >> build/drv/temp_$$temp.log 2>&1 || exit 1; \
	done
	$(PYTHON) -m passram.gumbel build/drv --table build/drv/fit.txt --plot doc/retention_gumbel.png

# outside CI: the drv bench's swept DRV against the lowest VDDA from which the block's worst cells
# read back after VDDA is held there and restored, on two samples at tt
.PHONY: drv-restore
drv-restore: generated
	$(PYTHON) benches/drv_restore.py --jobs $(DRV_JOBS)
