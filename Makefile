# shudlx: benches, tests and plots

PYTHON ?= python3
CONFIG := signoff/shudlx.toml
RUNS := build/signoff/shudlx.sim.loop/spec/loop/tt

.PHONY: all loop line decode behavioural plot test signoff pytest clean

all: loop

# the main job: transistor loop at tt, its figures and the lock plot
loop:
	signoff sim $(CONFIG) loop --corner tt
	$(PYTHON) scripts/plot_lock.py $(RUNS)/lock.csv doc/lock_transient.png --run "transistor loop, tt, schematic"

line decode:
	signoff sim $(CONFIG) $@ --corner tt

behavioural:
	mkdir -p build/behavioural
	cp benches/loop_behavioural.sp build/behavioural/
	cd build/behavioural && ngspice -b loop_behavioural.sp > loop_behavioural.log
	$(PYTHON) scripts/behavioural_lock.py build/behavioural/loop_behavioural.dat

# what CI runs
test: pytest signoff
	@echo "signoff/pending:"
	@cat signoff/pending

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

clean:
	rm -rf build
