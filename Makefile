PYTHON ?= python3
CORNER ?= tt
RUNS := build/signoff/brusk.sim.loop/spec/loop
MODEL_RUN := build/signoff/brusk.sim.model/spec/model/tt

.PHONY: setup loop gain-sweep test clean

setup:
	$(PYTHON) -m pip install --quiet --no-cache-dir --root-user-action=ignore -r requirements.txt

loop: setup
	signoff sim signoff/brusk.toml loop --corner $(CORNER)
	$(PYTHON) benches/plot_lock.py $(RUNS)/$(CORNER)/phase_error.csv doc/lock_$(CORNER).png

# signoff sim exits non-zero while other model rows have no figure yet; the sweep still fails by
# itself, because a failed bench leaves no parameters in the emptied run folder
gain-sweep: setup
	-signoff sim signoff/brusk.toml model --corner tt
	$(PYTHON) model/gain_sweep.py $(MODEL_RUN) --label '``signoff sim signoff/brusk.toml model --corner tt``'" on commit $$(git rev-parse --short HEAD)"

test: setup
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
