PYTHON ?= python3
CORNER ?= tt
RUNS := build/signoff/brusk.sim.loop/spec/loop
NOISE_RUNS := build/signoff/brusk.sim.noise/spec/noise

.PHONY: setup loop noise test clean

setup:
	$(PYTHON) -m pip install --quiet --no-cache-dir --root-user-action=ignore -r requirements.txt

loop: setup
	signoff sim signoff/brusk.toml loop --corner $(CORNER)
	$(PYTHON) benches/plot_lock.py $(RUNS)/$(CORNER)/phase_error.csv doc/lock_$(CORNER).png

noise: setup
	signoff sim signoff/brusk.toml noise --corner tt
	$(PYTHON) benches/plot_noise.py $(NOISE_RUNS)/tt/phase_noise.csv doc/phase_noise_tt.png \
		--run "signoff sim signoff/brusk.toml noise --corner tt (make noise)"

test: setup
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
