# SISAL build and verification
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIG := signoff/sisal.toml
CORNER ?= tt
REPORT ?= build/signoff/sisal/report.json
BLOCK_BENCHES := ring divider drift bias refbuf buffer ota integrator integrator_trim integrator_swing sampler prop_trim

.PHONY: all loop loop-twice logic flow model offset jitter test pytest signoff blocks margins crossings behavioural plots leg-fin prop-buffer ring-split ring-regulated cold-start phase-noise $(BLOCK_BENCHES) clean

all: loop

# closed loop on transistors at one corner
loop:
	signoff sim $(CONFIG) loop --corner $(CORNER)

# the loop bench twice at one corner, with the step after at least 8 and 16 settled cycles
# (delete build/loop-twice to run it again)
loop-twice:
	$(PYTHON) -m sisal.loop_twice --corner $(CORNER)

# the control logic's reset test and co-simulated cases
logic:
	signoff sim $(CONFIG) logic --corner tt

# the logic through the stock OpenROAD flow, placed, routed and timed, in build/flow
flow:
	bash flow/run.sh

# model bench at one corner: block runs, the logic against the model, bandwidth over N
model:
	signoff sim $(CONFIG) model --corner $(CORNER)

# static phase error over the mismatch seeds, at ss unless CORNER is given
offset:
	signoff sim $(CONFIG) offset --corner $(if $(filter command line environment,$(origin CORNER)),$(CORNER),ss)

# random jitter estimate at one corner, ss unless CORNER is given
jitter:
	signoff sim $(CONFIG) jitter --corner $(if $(filter command line environment,$(origin CORNER)),$(CORNER),ss)

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# every configuration, whole; only SIGNOFF PASS is signed off
signoff:
	@set -e; for config in $(filter-out %.limits.toml,$(CONFIGS)); do \
		signoff run $$config; \
	done

$(BLOCK_BENCHES):
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# the divider bench's starting states, from a typical run
benches/divider_start.sp: benches/divider.sp spice/prescaler.sp spice/counter.sp sisal/divider_start.py
	$(PYTHON) -m sisal.divider_start

# every block bench at every corner
blocks:
	@set -e; for corner in tt ss ff; do for bench in $(BLOCK_BENCHES); do \
		signoff sim $(CONFIG) $$bench --corner $$corner; \
	done; done

# one fin of the planned slvt tuning leg at each corner and both ends of the temperature range
leg-fin:
	@set -e; for corner in tt ss ff; do for temp in -40 125; do \
		signoff sim $(CONFIG) leg_fin --corner $$corner --at temp=$$temp --out build/leg_fin-$$corner; \
	done; done

# the planned difference buffer at each corner
prop-buffer:
	@set -e; for corner in tt ss ff; do \
		signoff sim $(CONFIG) prop_buffer --corner $$corner --out build/prop_buffer-$$corner; \
	done

# the ring with the planned split leg at each corner
ring-split:
	@set -e; for corner in tt ss ff; do \
		signoff sim $(CONFIG) ring_split --corner $$corner --out build/ring_split-$$corner; \
	done

# the ring with the split leg on a regulated drain at each corner
ring-regulated:
	@set -e; for corner in tt ss ff; do \
		signoff sim $(CONFIG) ring_regulated --corner $$corner --out build/ring_regulated-$$corner; \
	done

# every row's bench again with the wire loads doubled, set against the last whole sign-off run
margins:
	$(PYTHON) -m sisal.margins run --jobs 3
	$(PYTHON) -m sisal.margins doc $(REPORT)

# each block's shortest bench at ss cold, ff hot at low supply, and passives against transistors
crossings:
	$(PYTHON) -m sisal.crossings run --jobs 3
	$(PYTHON) -m sisal.crossings doc

# the loop on behavioural blocks, in plain ngspice
behavioural:
	mkdir -p build/behavioural
	printf 'set num_threads=1\n' > build/behavioural/.spiceinit
	cd build/behavioural && ngspice -b ../../benches/loop_behavioural.sp > run.log
	SIGNOFF_DIR=build/behavioural $(PYTHON) -m sisal.loop_report

# plots for doc/, from the last whole sign-off run at tt
plots: cold-start
	$(PYTHON) -m sisal.plots build/signoff/sisal/spec/loop/tt build/signoff/sisal/spec/ring/tt doc
	$(PYTHON) -m sisal.plots layout build/signoff/sisal/spec/flow/tt doc/logic_layout.png

# cold start for doc/, from a model run folder (the whole sign-off run's at tt by default)
MODEL_RUN ?= build/signoff/sisal/spec/model/tt
cold-start:
	$(PYTHON) -m sisal.plots cold-start $(MODEL_RUN) doc/cold_start.png

# phase noise by source for doc/, from a jitter run folder (the whole sign-off run's at ff by default)
JITTER_RUN ?= build/signoff/sisal/spec/jitter/ff
phase-noise:
	$(PYTHON) -m sisal.plots phase-noise $(JITTER_RUN) doc/phase_noise.png

clean:
	rm -rf build
