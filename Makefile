# yardclock

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: setup sim test pytest signoff logic flow model cases placement hold-plot noise-plot layout bank-plot stress-sweep crossings power-schematic varactor-drift results clean

# Python packages and the Debian tools that the targets use, where missing
setup:
	bash scripts/setup.sh

# Typical-corner loop on transistors, then the plots
sim: setup layout
	$(SIGNOFF) sim signoff/yardclock.toml loop --corner tt
	$(SIGNOFF) sim signoff/yardclock.toml vco --corner tt --at temp=27
	$(PYTHON) -m model.plots build/signoff doc/plots

# Logic bench and reset test
logic: setup
	$(SIGNOFF) sim signoff/yardclock.toml logic

# Logic through the OpenROAD flow, then its slack at the slow and fast corners
flow: setup
	$(PYTHON) -m scripts.flow

# Model bench at every corner, each in its own folder, the loop parameters kept as the logic bench's cases
# A corner whose rows miss still saves its parameters, and the copy fails where a bench left none.
model cases: layout
	for corner in tt ss ff; do \
	  rm -f build/signoff/model_$$corner/spec/model/$$corner/loop_$$corner.json; \
	  $(SIGNOFF) sim signoff/yardclock.toml model --corner $$corner --out build/signoff/model_$$corner || \
	    echo "model bench at $$corner: rows missed or the bench failed"; \
	done
	$(PYTHON) -m model.model_bench --cases

# Trim table placed on the charge slope at every trim code, from a model run of each corner
placement: layout
	for corner in tt ss ff; do \
	  $(SIGNOFF) sim signoff/yardclock.toml placement --corner $$corner --out build/signoff/placement_$$corner || exit 1; \
	done
	$(PYTHON) -m model.hold $(foreach corner,tt ss ff,build/signoff/placement_$(corner)/spec/placement/$(corner)/loop_$(corner).json)

# Hold run of the worst case and the phase noise by source, from the model bench's runs
CORNER ?= tt
hold-plot: layout
	test -d build/signoff/model_$(CORNER) || $(SIGNOFF) sim signoff/yardclock.toml model --corner $(CORNER) --out build/signoff/model_$(CORNER)
	$(PYTHON) -m model.hold_plot build/signoff/model_$(CORNER)/spec/model/$(CORNER) doc/plots/hold_$(CORNER).png

noise-plot: layout
	test -d build/signoff/model_tt || $(SIGNOFF) sim signoff/yardclock.toml model --corner tt --out build/signoff/model_tt
	$(PYTHON) -m model.noise_plot build/signoff/model_tt/spec/model/tt/noise/phase_noise.csv doc/plots/phase_noise_tt.png

# Drawn bank, its extraction with the fingers merged, and its plot
layout: setup
	$(PYTHON) layout/yc_bank.py build/gds/yc_bank.gds
	$(SIGNOFF) extract signoff/bank.toml yc_bank -D merged=
	$(PYTHON) layout/merge_fingers.py build/extracted/yc_bank.spice build/extracted/yc_bank_merged.spice

bank-plot: layout
	$(PYTHON) layout/plot_bank.py build/gds/yc_bank.gds doc/plots/bank_layout.png

# Off-switch stress of every code with an off switch over the window, at CORNER
stress-sweep: layout
	$(SIGNOFF) sim signoff/yardclock.toml switch_stress_sweep --corner $(CORNER) --out build/signoff/stress_sweep_$(CORNER)

# Block benches at the crossings of the specification's ranges, outside CI
crossings: layout
	$(PYTHON) -m scripts.crossings

# Typical-corner loop with every block, the bank too, from its schematic, for the power row
power-schematic: setup
	$(SIGNOFF) sim signoff/yardclock.toml loop --corner tt --schematic

# Charge drift of one varactor section under the tank's swing, against ngspice's reltol and time step
varactor-drift: setup
	mkdir -p build/varactor_drift
	sed 's|@PDK_ROOT@|$(PDK_ROOT)|' benches/varactor_drift.sp > build/varactor_drift/varactor_drift.sp
	$(PYTHON) -c "from model.spicerun import SPICEINIT; print(SPICEINIT, end='')" > build/varactor_drift/.spiceinit
	cd build/varactor_drift && ngspice -b varactor_drift.sp > varactor_drift.log 2>&1
	grep '^reltol' build/varactor_drift/varactor_drift.log
	test "$$(grep -c '^reltol.*linear capacitor' build/varactor_drift/varactor_drift.log)" -eq 8

# Datasheet table of the last sign-off run
results:
	$(PYTHON) -m scripts.results signoff/yardclock.toml build/signoff/yardclock

# Everything that CI runs
test: pytest signoff

pytest: setup
	$(PYTHON) -m pytest -q tests

signoff: layout
	@status=0; \
	for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  /usr/bin/time -f "signoff run $$config: CPU time %U s user and %S s system, wall time %e s" \
	    $(SIGNOFF) run $$config || status=1; \
	done; \
	echo "Open items (signoff/pending):"; \
	cat signoff/pending; \
	exit $$status

clean:
	rm -rf build
