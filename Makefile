# shudlx: benches, tests and plots

PYTHON ?= python3
CONFIG := signoff/shudlx.toml
LOOP_OUT := build/loop

.PHONY: all loop line decode model logic tuning noise behavioural test deps signoff pytest clean

all: loop

# the main job: transistor loop at tt, its figures and the lock plot
# A row that misses its limit makes signoff exit 1, so the plot is drawn first and the
# status is passed on after it.
loop:
	status=0; signoff sim $(CONFIG) loop --corner tt --out $(LOOP_OUT) || status=$$?; \
	$(PYTHON) scripts/plot_lock.py $(LOOP_OUT)/spec/loop/tt/settle.csv doc/lock_transient.png \
		--run "settling run, tt, transistor core and behavioural line" && exit $$status

line decode model:
	signoff sim $(CONFIG) $@ --corner tt

logic:
	signoff sim $(CONFIG) logic

# tuning curves of the four bands at every corner, from the line bench
tuning:
	signoff sim $(CONFIG) line --corner tt,ss,ff --out build/line
	$(PYTHON) scripts/plot_tuning.py doc/tuning_curves.png --run "line bench, schematic" \
		$(foreach corner,tt ss ff,--corner $(corner)=build/line/spec/line/$(corner)/tuning.csv)

# phase noise by source at tt, the worst corner of the random jitter estimate
noise:
	status=0; signoff sim $(CONFIG) model --corner tt --out build/model || status=$$?; \
	$(PYTHON) scripts/plot_noise.py build/model/spec/model/tt/noise/phase_noise.csv doc/phase_noise.png \
		--run "model bench, tt (worst corner), schematic" && exit $$status

behavioural:
	mkdir -p build/behavioural
	cp benches/loop_behavioural.sp build/behavioural/
	cd build/behavioural && ngspice -b loop_behavioural.sp > loop_behavioural.log
	$(PYTHON) scripts/behavioural_lock.py build/behavioural/loop_behavioural.dat

# what CI runs; the Python packages come first, so a fresh machine needs only make and the tools
test: deps pytest signoff
	@echo "signoff/pending:"
	@cat signoff/pending

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check pytest matplotlib numpy cocotb

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

clean:
	rm -rf build
