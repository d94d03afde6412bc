PYTHON ?= python3
CORNER ?= tt
RUNS := build/signoff/brusk.sim.loop/spec/loop
PARAMETERS ?= tests/cases/parameters_tt.json
VCO_RUNS := build/signoff/brusk.sim.vco/spec/vco
NOISE_RUNS := build/signoff/brusk.sim.model/spec/model
CROSSINGS := ss_cold,ff_hot_low,ss_hot_fast_passives,ff_cold_slow_passives
MODEL_RUN := build/signoff/brusk.sim.model/spec/model/tt
COMMIT = $(shell git rev-parse --short HEAD)

.PHONY: setup loop lock lint logic flow bringup vco noise gain-sweep crossings layout layout-plot test clean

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

flow:
	signoff sim signoff/brusk.toml flow

bringup: setup
	signoff sim signoff/brusk.toml bringup

vco: setup
	signoff sim signoff/brusk.toml vco --corner $(CORNER)
	$(PYTHON) benches/plot_tuning.py $(VCO_RUNS)/$(CORNER)/tuning.csv doc/tuning_$(CORNER).png \
		--title "Tuning curves at $(CORNER), transistor schematic, vco bench at commit $(COMMIT)"

noise: setup
	signoff sim signoff/brusk.toml model --corner tt
	$(PYTHON) benches/plot_noise.py $(NOISE_RUNS)/tt/phase_noise.csv doc/phase_noise_tt.png \
		--run "signoff sim signoff/brusk.toml model --corner tt (make noise) at commit $(COMMIT)"

gain-sweep: setup
	signoff sim signoff/brusk.toml model --corner tt
	$(PYTHON) model/gain_sweep.py $(MODEL_RUN) --label '``signoff sim signoff/brusk.toml model --corner tt``'" on commit $(COMMIT)"

# once by hand, outside ci: signoff sim never counts as a sign-off
crossings: setup
	signoff sim signoff/crossings/crossings.toml vco startup pump outbuf divider --corner $(CROSSINGS) \
		--samples 0 -j 2 --out build/crossings

layout:
	TMPDIR=/tmp magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/brusk_capbank.tcl

layout-plot: layout
	$(PYTHON) layout/plot_layout.py build/layout/brusk_capbank.gds doc/capbank_layout.png --cell brusk_capbank

test: setup
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
