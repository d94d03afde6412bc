PYTHON ?= python3
CORNER ?= tt
RUNS := build/signoff/brusk.sim.loop/spec/loop
PARAMETERS ?= tests/cases/parameters_tt.json

.PHONY: setup loop lock lint logic vco test clean
VCO_RUNS := build/signoff/brusk.sim.vco/spec/vco
COMMIT = $(shell git rev-parse --short HEAD)


setup:
	$(PYTHON) -m pip install --quiet --no-cache-dir --root-user-action=ignore -r requirements.txt

loop: setup
	signoff sim signoff/brusk.toml loop --corner $(CORNER)
	$(PYTHON) benches/plot_lock.py $(RUNS)/$(CORNER)/phase_error.csv doc/lock_$(CORNER).png

lock: setup
	TMPDIR=/tmp $(PYTHON) model/lock_time.py $(PARAMETERS)

lint:
	$(PYTHON) -m pytest -q tests/test_rtl_lint.py

logic: setup lint
	signoff sim signoff/brusk.toml logic_reset
	signoff sim signoff/brusk.toml logic
vco: setup
	signoff sim signoff/brusk.toml vco --corner $(CORNER)
	$(PYTHON) benches/plot_tuning.py $(VCO_RUNS)/$(CORNER)/tuning.csv doc/tuning_$(CORNER).png \
		--title "Tuning curves at $(CORNER), transistor schematic, vco bench at commit $(COMMIT)"

test: setup
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
