# shudlx: benches, tests and plots

PYTHON ?= python3
CONFIG := signoff/shudlx.toml
# the same with the mismatch bench, which runs outside CI
FULL_CONFIG := benches/mismatch.toml
LOOP_OUT := build/loop

.PHONY: all loop line decode model logic flow port_timing relock transfer tuning noise behavioural expansion crossings wireload mismatch mismatch_check test deps signoff pytest clean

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

# the control logic through the stock OpenROAD flow, timed at the slow and fast corners
flow:
	signoff sim $(CONFIG) flow

# input delays of the logic's q, over and under at tt, ss and ff, from the transistor top level
port_timing:
	$(PYTHON) scripts/port_timing.py --out build/port_timing --corner tt,ss,ff

# the transistor top level at tt through four missing reference pulses, with the logic's RTL in the loop
relock:
	$(PYTHON) scripts/relock.py --out build/relock --corner tt

# the transistor loop's transfer at f_ref / 10 at every corner where a peaks; CI runs ff at 110 C alone
transfer:
	TRANSFER_ALL=1 signoff sim $(CONFIG) transfer --corner tt,ss,ff --out build/transfer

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

# line, shifter and combiner mismatch at 3.6 GHz, vcntl and vduty searched for every seed, 30 seeds a
# corner, outside CI (CI runs the placed form, bench mismatch)
mismatch:
	signoff sim $(FULL_CONFIG) mismatch_search --corner tt,ss,ff --out build/mismatch

# the placed form against the full search on three seeds at tt
mismatch_check:
	signoff sim $(FULL_CONFIG) mismatch_compare --corner tt --out build/mismatch_check

# R8 check outside CI: pump and delay stage with every multiplied device drawn on its own
expansion:
	$(PYTHON) scripts/expansion_check.py --out build/expansion --corner tt --seeds 30

# corner crossings of each block's shortest bench, each held against its own corner's run
CROSSING_BENCHES := pump decode cells refbuf knob line pfdcp model
CROSSING_CASES := cold hot passive_ss passive_ff
CROSSING_OUT := build/crossings
crossing_ss := ss
crossing_ff := ff
crossing_cold := ss --at temp=-10
crossing_hot := ff --at temp=110 --at vdd=0.665
crossing_passive_ss := ss --at rscale=0.8 --at cscale=0.9
crossing_passive_ff := ff --at rscale=1.2 --at cscale=1.1
crossing_runs := $(foreach bench,$(CROSSING_BENCHES),$(foreach case,ss ff $(CROSSING_CASES),$(CROSSING_OUT)/$(bench)-$(case)))

# A run that misses a row still leaves its figures, and margins.py judges them all at the end.
$(CROSSING_OUT)/%: FORCE
	-signoff sim $(CONFIG) $(word 1,$(subst -, ,$*)) --corner $(crossing_$(word 2,$(subst -, ,$*))) --out $@

crossings: $(crossing_runs)
	$(PYTHON) scripts/margins.py --out $(CROSSING_OUT)/margins.rst \
		$(foreach bench,$(CROSSING_BENCHES),$(foreach case,$(CROSSING_CASES),--case $(bench)-$(case) \
			$(CROSSING_OUT)/$(bench)-$(firstword $(crossing_$(case))) $(CROSSING_OUT)/$(bench)-$(case)))

# wire-load sweep: every bench with wire_cap doubled, against the last full signoff run
WIRELOAD_BENCHES := line decode pfdcp loop mismatch ripple model cells refbuf knob pump
WIRELOAD_OUT := build/wireload
WIRELOAD_BASE ?= build/signoff/shudlx
wireload_runs := $(foreach bench,$(WIRELOAD_BENCHES),$(foreach corner,tt ss ff,$(WIRELOAD_OUT)/$(bench)-$(corner)))

$(WIRELOAD_OUT)/%: FORCE
	-signoff sim $(FULL_CONFIG) $(word 1,$(subst -, ,$*)) --corner $(word 2,$(subst -, ,$*)) --at wire_cap=0.3e-15 --out $@

wireload: $(wireload_runs)
	$(PYTHON) scripts/margins.py --out $(WIRELOAD_OUT)/margins.rst \
		$(foreach run,$(wireload_runs),--case $(notdir $(run)) $(WIRELOAD_BASE) $(run))

FORCE:

# what CI runs; the Python packages come first, so a fresh machine needs only make and the tools
test: deps pytest signoff
	@echo "signoff/pending:"
	@cat signoff/pending

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check pytest matplotlib numpy cocotb

pytest:
	$(PYTHON) -m pytest -q tests

# signoff runs this many benches at once, all the machine's cores up to four, and each bench runs
# one deck at a time on the core that signoff gives it. On the 8-core machine that CI runs on,
# four copies of one deck each took 5% more CPU time than one alone, and six or eight took 45 to
# 50% more, so running more at once would shorten CI a little and cost far more CPU time (failure
# note on the loop bench's CI time, section "Simulations side by side").
SIGNOFF_CORES ?= $(shell n=$$(nproc); echo $$(( n < 4 ? n : 4 )))

signoff:
	signoff run $(CONFIG) -j $(SIGNOFF_CORES)

clean:
	rm -rf build
