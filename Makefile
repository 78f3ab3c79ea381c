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

crossings:
	mkdir -p $(RECORDS)
	signoff sim $(CONFIG) boost --corner ss_cold_caplow,ff_hot_caphigh --at vdd=1.14 --out build/crossings 2>&1 | tee $(RECORDS)/crossings.txt

plots:
	$(PYTHON) tools/plots.py

cm-kick:
	mkdir -p $(RECORDS)
	signoff sim $(CONFIG) cmfb_start --corner tt --at rail=0.50833 --out build/cm_kick 2>&1 | tee $(RECORDS)/cm_kick_10mv.txt

trim-direction:
	mkdir -p $(RECORDS)
	signoff sim $(CONFIG) modulator_dc --corner tt --at vin_fs=0 --at test=1 --at trim_sign=0,1 --at trim_magnitude=15 --at record_clocks=480 \
		--out build/trim_direction 2>&1 | tee $(RECORDS)/trim_direction_480_clocks.txt
