CONFIG := signoff/boostmod.toml
CONFIGS := $(CONFIG) signoff/ota1.toml
PYTHON ?= python3
RECORDS := doc/records

.PHONY: sim test unit signoff pending layout swing trim-start crossings plots cm-kick trim-direction

sim:
	signoff sim $(CONFIG) modulator_dc --corner tt

test: unit layout signoff pending

unit:
	$(PYTHON) -m pytest -q tests

# Both configurations run even when the first fails, so one CI run shows every open item.
signoff: layout
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

layout:
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/ota1.tcl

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

plots:
	$(PYTHON) tools/plots.py

cm-kick:
	mkdir -p $(RECORDS)
	signoff sim $(CONFIG) cmfb_start --corner tt --at rail=0.50833 --out build/cm_kick 2>&1 | tee $(RECORDS)/cm_kick_10mv.txt

trim-direction:
	mkdir -p $(RECORDS)
	( signoff sim $(CONFIG) modulator_dc --corner tt --at vin_fs=0 --at test=1 --at trim_sign=0,1 --at trim_magnitude=0,15 -j 3 --out build/trim_direction; \
	  signoff sim $(CONFIG) ota1_offset --corner tt --samples 0 --out build/trim_direction_offset ) 2>&1 | tee $(RECORDS)/trim_direction.txt