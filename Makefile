CONFIG := signoff/boostmod.toml
CONFIGS := $(CONFIG) signoff/ota1.toml signoff/ota2.toml signoff/boost.toml
PYTHON ?= python3
RECORDS := doc/records

.PHONY: sim test unit signoff pending layout swing trim-start crossings start-crossings plots boost-corners cm-kick trim-direction trim-drift model-sweep cmfb-ref-step start-states

sim:
	signoff sim $(CONFIG) modulator_dc --corner tt

test: unit layout signoff pending

unit:
	$(PYTHON) -m pytest -q tests

# Every configuration runs even when an earlier one fails, so one CI run shows every open item.
signoff: layout
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

layout:
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/ota1.tcl
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/ota2.tcl
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/boost.tcl

# RECORDED RUNS, OUTSIDE CI
swing:
	mkdir -p $(RECORDS)
	signoff sim $(CONFIG) modulator_dc --corner tt --at vin_fs=-0.9,0.9 --out build/swing 2>&1 | tee $(RECORDS)/swing_0p9fs.txt

trim-start:
	mkdir -p $(RECORDS)
	signoff sim $(CONFIG) cmfb_start --corner tt --at trim_magnitude=15 --out build/trim_start 2>&1 | tee $(RECORDS)/cmfb_start_code15.txt

# Slow and cold is ss_cold itself, fast and hot at low supply is ff_hot at 1.14 V, and the passive crossings
# are the two locked boost corners.
CROSSING_BENCHES := boost cmfb_start int1_loop int2_loop
crossings:
	mkdir -p $(RECORDS)
	( signoff sim $(CONFIG) $(CROSSING_BENCHES) --corner ss_cold,ss_cold_caplow,ff_hot_caphigh -j 3 --out build/crossings/locked; \
	  signoff sim $(CONFIG) $(CROSSING_BENCHES) --corner ff_hot --at vdd=1.14 -j 3 --out build/crossings/ff_low; \
	  signoff sim $(CONFIG) modulator_dc --corner ss_cold,ss_cold_caplow,ff_hot_caphigh --at vin_fs=0.5 -j 3 --out build/crossings/macro_locked; \
	  signoff sim $(CONFIG) modulator_dc --corner ff_hot --at vdd=1.14 --at vin_fs=0.5 --out build/crossings/macro_ff_low ) 2>&1 | tee $(RECORDS)/crossings.txt

# The power-on reset's own bench at the crossings that sign-off leaves out, for both starts from either rail.
start-crossings:
	mkdir -p $(RECORDS)
	( signoff sim $(CONFIG) cmfb_start --corner ss_cold_caplow --at rail=0,1 -j 2 --out build/start_crossings/caplow; \
	  signoff sim $(CONFIG) cmfb_start --corner ff_hot --at vdd=1.14 --at rail=0,1 -j 2 --out build/start_crossings/ff_low ) 2>&1 | tee $(RECORDS)/start_crossings.txt

# Each plot names its run, so name the sign-off run when it is not the last one in build/.
PLOT_RUN ?= build/signoff/boostmod
PLOT_RUN_NAME ?= last make test, ota1 extracted
SWING_RUN_NAME ?= make swing record, 897663e
plots:
	$(PYTHON) tools/plots.py --signoff $(PLOT_RUN) --signoff-name "$(PLOT_RUN_NAME)" --swing-name "$(SWING_RUN_NAME)"

boost-corners:
	mkdir -p $(RECORDS)
	( for corner in ss_cold ff_hot; do \
	    signoff sim $(CONFIG) boost --corner $$corner --out build/plots/boost_$$corner; \
	    cat build/plots/boost_$$corner/spec/boost/$$corner/post.log; \
	  done ) 2>&1 | tee $(RECORDS)/boost_corners.txt

cm-kick:
	mkdir -p $(RECORDS)
	signoff sim $(CONFIG) cmfb_start --corner tt --at rail=0.50833 --out build/cm_kick 2>&1 | tee $(RECORDS)/cm_kick_10mv.txt

trim-direction:
	mkdir -p $(RECORDS)
	( signoff sim $(CONFIG) modulator_dc --corner tt --at vin_fs=0 --at test=1 --at trim_sign=0,1 --at trim_magnitude=0,15 -j 3 --out build/trim_direction; \
	  signoff sim $(CONFIG) ota1_offset --corner tt --samples 0 --out build/trim_direction_offset ) 2>&1 | tee $(RECORDS)/trim_direction.txt

# The code is chosen at 27 C on the sample with the largest untrimmed offset of those drawn at tt, and held at 0 C
# and 70 C. signoff draws samples 1 to N, so the second run repeats every sample up to the chosen one.
DRIFT_SAMPLES := 20
trim-drift:
	mkdir -p $(RECORDS)
	( signoff sim $(CONFIG) ota1_offset --corner tt --samples $(DRIFT_SAMPLES) -j 2 --out build/trim_drift/tt; \
	  pick=$$($(PYTHON) tools/trim_drift.py pick build/trim_drift/tt --samples $(DRIFT_SAMPLES)) && echo "$$pick" && set -- $$pick && \
	  signoff sim $(CONFIG) ota1_offset --corner tt --at temp=0,70 --at fused_code=$$4 --samples $$6 -j 2 --out build/trim_drift/ends; \
	  $(PYTHON) tools/trim_drift.py report build/trim_drift/tt build/trim_drift/ends --samples $(DRIFT_SAMPLES) ) 2>&1 | tee $(RECORDS)/trim_drift.txt

# The model's parameters come from the block runs that model_sndr makes at each corner. The spectrum plot is made
# at ff_hot, the worst corner of the noise budget.
MODEL_CORNERS := tt ss_cold ff_hot
SPECTRUM_CORNER := ff_hot
model-sweep:
	mkdir -p $(RECORDS)
	for corner in $(MODEL_CORNERS); do \
	  run=build/model_sweep/$$corner; plot=""; \
	  if [ $$corner = $(SPECTRUM_CORNER) ]; then plot="--plot doc/model_spectrum.png"; fi; \
	  ( signoff sim $(CONFIG) model_sndr --corner $$corner --out $$run; \
	    $(PYTHON) tools/model_sweep.py $$run/spec/model_sndr/$$corner --folder $$run/sweep $$plot \
	      --name "model_sndr at $$corner" ) 2>&1 | tee $(RECORDS)/model_sweep_$$corner.txt; \
	done

# The reference amplifier of ota1's CMFB reaches cmc only through the phase-1 switches, which the loop benches
# hold open, so its stability is read from a step in the running macro. No row uses the bench.
CMFB_REF_CORNERS := tt ss_cold ff_hot
CMFB_REF_OUT ?= build/cmfb_ref_step
cmfb-ref-step:
	mkdir -p $(RECORDS)
	( for corner in $(CMFB_REF_CORNERS); do \
	    signoff sim signoff/ota1.toml cmfb_ref_step --corner $$corner --out $(CMFB_REF_OUT)/$$corner; \
	    cat $(CMFB_REF_OUT)/$$corner/spec/cmfb_ref_step/$$corner/post.log; \
	  done ) 2>&1 | tee $(RECORDS)/cmfb_ref_step.txt

# A supply ramp, an input overload and a clock restart after a long stop, read for the state that each leaves and
# for device stress. No row uses these benches.
START_CORNERS := tt,ff_hot_caphigh
START_BENCHES := power_ramp overload clock_restart
START_OUT ?= build/start_states
start-states:
	mkdir -p $(RECORDS)
	( signoff sim $(CONFIG) $(START_BENCHES) --corner $(START_CORNERS) -j 6 --out $(START_OUT); \
	  for post in $(START_OUT)/spec/*/*/post.log; do echo "$$post"; cat "$$post"; done ) 2>&1 | tee $(RECORDS)/start_states.txt
