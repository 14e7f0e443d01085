# Harvester build

BUILD := build
XSCHEM := xschem
XSCHEMRC := xschem/xschemrc
CELLS := rectifier_core lmatch
PYTHON := python3
SIGNOFF := signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all main netlist $(CELLS:%=netlist-%) test unit signoff reference clean

all: main

netlist: $(CELLS:%=netlist-%)

# Netlist one leaf schematic
$(CELLS:%=netlist-%): netlist-%: xschem/%.sch xschem/%.sym kit
	@mkdir -p $(BUILD) "$(HOME)/.xschem"
	@rm -f $(BUILD)/$*.spice
	$(XSCHEM) -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(BUILD) -N $*.spice $<
	@test -s $(BUILD)/$*.spice || { echo "$(BUILD)/$*.spice is missing or empty" >&2; exit 1; }
	@if grep "IS MISSING" $(BUILD)/$*.spice >&2; then echo "$(BUILD)/$*.spice lacks a symbol" >&2; exit 1; fi

# Run the whole harvester at tt, 0 dBm, 1.2 V, core extracted
# signoff sim also holds this point to the 5 dBm stress row, which stands open
# and reads 2.01 V here, so its exit code is not the verdict. The figures must
# be printed and finite instead.
main: netlist layout
	@rm -rf $(BUILD)/main
	@$(SIGNOFF) sim signoff/harvester.toml pce --corner tt --at pin_dbm=0 --at vdd=1.2 --samples 0 --out $(BUILD)/main > $(BUILD)/main.log 2>&1 || true
	@$(PYTHON) -c 'import math, re, sys; line = next((l for l in open(sys.argv[1]) if l.startswith("pce tt")), ""); figures = {k: float(v) for k, v in re.findall(r"(\w+)=([-+\w.]+)", line.partition(":")[2]) if re.fullmatch(r"[-+0-9.e]+|nan", v)}; names = ("pce_pct", "s11_db", "icell_ua"); sys.exit("harvester: no finite figures in " + sys.argv[1]) if not all(math.isfinite(figures.get(n, math.nan)) for n in names) else print("harvester, extracted core, tt, 0 dBm, 1.2 V cell: PCE %.1f %%, S11 %.1f dB, cell current %.0f uA" % tuple(figures[n] for n in names))' $(BUILD)/main.log || { cat $(BUILD)/main.log; exit 1; }

# Run the unit tests, then signoff on every configuration
test: unit signoff
	@echo "Open items (signoff/pending):"
	@cat signoff/pending
	@echo "Device stress row as measured (it stands open, see signoff/pending):"
	@grep 'Largest voltage across two terminals' $(BUILD)/signoff/harvester/spec/table.md || { echo "the spec table has no stress row" >&2; exit 1; }

unit: netlist
	$(PYTHON) tests/check_netlist.py
	$(PYTHON) tests/run_tests.py
	$(PYTHON) tests/test_runs.py
	$(PYTHON) tests/test_model.py
	$(PYTHON) tests/test_datasheet_plots.py
	$(PYTHON) tests/test_energy_balance.py
	$(PYTHON) tests/test_studies.py
	$(PYTHON) tests/test_drive_steps.py
	$(PYTHON) tests/test_routes.py
	@rm -rf $(BUILD)/datasheet && mkdir -p $(BUILD)/datasheet
	$(PYTHON) study/datasheet_plots.py --sweep doc/sweep.csv --model doc/model_sweep.csv --out $(BUILD)/datasheet

signoff: netlist layout
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/" >&2; exit 1; }
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  $(SIGNOFF) run $$config || exit 1; \
	done

# Run the long reference without the gate hold (outside CI)
reference: netlist
	@rm -rf $(BUILD)/reference && mkdir -p $(BUILD)/reference
	@printf 'set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n' > $(BUILD)/reference/.spiceinit
	cd bench && SPICE_USERINIT_DIR=$(CURDIR)/$(BUILD)/reference ngspice -b reference.sp > $(CURDIR)/$(BUILD)/reference/reference.log 2>&1
	@grep -E '^(pce_pct|free_gate_pce_pct|icell_ua|s11_db|gate_._offset_mv|drift_pct) =|not settled' $(BUILD)/reference/reference.log

# Run the gate current check at two steps and two tolerances (outside CI)
.PHONY: gate-current
gate-current: kit
	@rm -rf $(BUILD)/gate_current && mkdir -p $(BUILD)/gate_current
	@printf 'set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n' > $(BUILD)/gate_current/.spiceinit
	cd bench && SPICE_USERINIT_DIR=$(CURDIR)/$(BUILD)/gate_current ngspice -b gate_current.sp > $(CURDIR)/$(BUILD)/gate_current/gate_current.log 2>&1
	@grep -E '^gate_._[a-z0-9]+_na =|^running' $(BUILD)/gate_current/gate_current.log

# Studies outside CI, recorded in doc/studies.rst
STUDY := study/harvester.toml
STUDY_JOBS ?= 2
REFERENCE_CYCLES := 100000
VIEW := $(if $(SCHEMATIC),_schematic,_extracted)

.PHONY: safe-power crossings reference-typical reference-slow reference-slow-5dbm reference-slow-m8dbm reference-slow-m8dbm-extracted

# Sweep input power for the device stress rating
# STOP_ABOVE=1 runs each sweep one point at a time and ends it above 1.98 V.
safe-power: netlist
	$(PYTHON) study/safe_power.py --jobs $(STUDY_JOBS) $(if $(SCHEMATIC),--schematic) $(if $(STOP_ABOVE),--stop-above) --out $(BUILD)/study_safe_power$(VIEW)

# Run the short benches at the crossings
crossings: netlist
	$(PYTHON) study/crossings.py --jobs $(STUDY_JOBS) $(if $(SCHEMATIC),--schematic) --out $(BUILD)/study_crossings$(VIEW)

# Run the held pce bench, then the long reference without the gate hold, one core each
# Both runs simulate the schematic, because an extracted 100,000-cycle run takes hours.
define long_reference
	-$(SIGNOFF) sim $(STUDY) pce --corner $(1) --at pin_dbm=$(2) --at vdd=$(3) --samples 0 -j 1 --schematic --out $(BUILD)/study_reference_$(4)_held > $(BUILD)/study_reference_$(4)_held.log 2>&1
	@grep -h -E '^pce |not settled' $(BUILD)/study_reference_$(4)_held.log $(BUILD)/study_reference_$(4)_held/spec/pce/*/run.log
	$(SIGNOFF) sim $(STUDY) reference --corner $(1) --at pin_dbm=$(2) --at vdd=$(3) --at cycles=$(REFERENCE_CYCLES) --samples 0 -j 1 --schematic --out $(BUILD)/study_reference_$(4) > $(BUILD)/study_reference_$(4).log 2>&1 || { cat $(BUILD)/study_reference_$(4).log; exit 1; }
	@grep -h -E '^(free_gate_pce_pct|gate_._offset_mv|drift_pct) =|settling at|not settled' $(BUILD)/study_reference_$(4)/spec/reference/*/run.log
endef

reference-typical: netlist
	$(call long_reference,tt,0,1.2,tt)

reference-slow: reference-slow-5dbm reference-slow-m8dbm

reference-slow-5dbm: netlist
	$(call long_reference,ss_cold,5,1.5,5dbm)

reference-slow-m8dbm: netlist
	$(call long_reference,ss_cold,-8,1.2,m8dbm)

# Run the -8 dBm reference on the extracted core, 40,000 cycles, one core
# L1 is sized on the extracted core, so the schematic no longer charges here.
reference-slow-m8dbm-extracted: netlist layout
	$(SIGNOFF) sim $(STUDY) reference --corner ss_cold --at pin_dbm=-8 --at vdd=1.2 --at cycles=40000 --samples 0 -j 1 --out $(BUILD)/study_reference_m8dbm_extracted > $(BUILD)/study_reference_m8dbm_extracted.log 2>&1 || { cat $(BUILD)/study_reference_m8dbm_extracted.log; exit 1; }
	@grep -h -E '^(free_gate_pce_pct|gate_._offset_mv|drift_pct) =|settling at|not settled' $(BUILD)/study_reference_m8dbm_extracted/spec/reference/*/run.log

# Draw the rectifier core in Magic and write build/rectifier_core.gds
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout
layout: kit
	@mkdir -p $(BUILD)
	@rm -f $(BUILD)/rectifier_core.gds
	$(MAGIC) layout/rectifier_core.tcl < /dev/null > $(BUILD)/layout.log 2>&1 || { cat $(BUILD)/layout.log; exit 1; }
	@grep '^layout:' $(BUILD)/layout.log

# Redraw doc/layout.png from the layout
.PHONY: layout-png
layout-png: layout
	klayout -zz -r layout/layout_png.py -rd gds=$(BUILD)/rectifier_core.gds -rd png=doc/layout.png

# Sweep L1 on the extracted core (outside CI)
SWEEP_JOBS ?= 3
MATCH_VALUES ?= 28n 31n 34n 38n
.PHONY: match-sweep
match-sweep: netlist layout
	$(PYTHON) study/match_sweep.py $(MATCH_VALUES) --jobs $(SWEEP_JOBS)

# Run the pin level study on the extracted core (outside CI)
.PHONY: pins
pins: netlist layout
	@rm -rf $(BUILD)/pins
	$(SIGNOFF) sim study/harvester.toml pins --corner tt,ss_cold,ff_hot --at pin_dbm=0,5 --at vdd=1.2,1.5 --samples 0 -j $(SWEEP_JOBS) --out $(BUILD)/pins > $(BUILD)/pins.log 2>&1 || { cat $(BUILD)/pins.log; exit 1; }
	@grep '^pins ' $(BUILD)/pins.log

clean:
	rm -rf $(BUILD)

# Sweep input power at every corner and both cells, extracted core (outside CI)
# signoff sim exits non-zero here because the stress row is open, so the
# runs are judged by study/sweep.py. Its steps command adds 1 dB steps from
# -9 dBm until every corner and cell charges, and its tables command writes
# doc/sweep.csv, doc/stress_pairs.csv, doc/model_sweep.csv from the model
# alone at the same corners, doc/idle.csv from the RF-off bench and
# doc/weak_rf.csv, the drain under weak RF.
SWEEP_POWERS := -20,-17.5,-15,-12.5,-10,-7.5,-5,-2.5,0,2.5,5
.PHONY: sweep
sweep: netlist layout
	@rm -rf $(BUILD)/sweep $(BUILD)/sweep_steps $(BUILD)/sweep_model $(BUILD)/sweep_idle
	-$(SIGNOFF) sim study/harvester.toml pce --corner tt,ss_cold,ff_hot --at pin_dbm=$(SWEEP_POWERS) --at vdd=1.2,1.5 --samples 0 -j $(SWEEP_JOBS) --out $(BUILD)/sweep > $(BUILD)/sweep.log 2>&1
	-$(PYTHON) study/sweep.py steps $(BUILD)/sweep --powers=$(SWEEP_POWERS) --out $(BUILD)/sweep_steps --jobs $(SWEEP_JOBS)
	-$(SIGNOFF) sim study/harvester.toml model_curve --corner tt,ss_cold,ff_hot --at vdd=1.2,1.5 --samples 0 -j $(SWEEP_JOBS) --out $(BUILD)/sweep_model > $(BUILD)/sweep_model.log 2>&1
	-$(SIGNOFF) sim study/harvester.toml idle --corner tt,ss_cold,ff_hot --at vdd=1.2,1.5 --samples 0 -j $(SWEEP_JOBS) --out $(BUILD)/sweep_idle > $(BUILD)/sweep_idle.log 2>&1
	$(PYTHON) study/sweep.py tables $(BUILD)/sweep $(BUILD)/sweep_model --powers=$(SWEEP_POWERS) --steps $(BUILD)/sweep_steps --idle $(BUILD)/sweep_idle --out doc

# Fit an EKV law to M1's block simulation of the sweep (outside CI)
.PHONY: compact-fit
compact-fit:
	$(PYTHON) study/compact_fit.py $(BUILD)/sweep_model/spec/model_curve/tt_vdd_1.2/blocks --vdd 1.2 --temp 27
	$(PYTHON) study/compact_fit.py $(BUILD)/sweep_model/spec/model_curve/ss_cold_vdd_1.2/blocks --vdd 1.2 --temp 0

# Redraw the datasheet plots from the recorded sweeps
.PHONY: datasheet
datasheet:
	$(PYTHON) study/datasheet_plots.py --sweep doc/sweep.csv --model doc/model_sweep.csv --out doc

# Kit check, stress attempts
# Every target that reads the kit checks it first, because xschem and Magic
# stop on a missing kit with no word of where they looked.
KIT := sky130A
.PHONY: kit
kit:
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set. Set it to the folder that holds the $(KIT) kit." >&2; exit 1; }
	@test -d "$(PDK_ROOT)/$(KIT)/libs.tech" || { echo "no $(KIT) kit under PDK_ROOT=$(PDK_ROOT): $(PDK_ROOT)/$(KIT)/libs.tech is missing" >&2; exit 1; }

# Run the stress attempts, each on a patched copy under build/stress (outside CI)
# Records: doc/stress/*.rst. ATTEMPTS picks some by name.
STRESS_JOBS ?= 2
.PHONY: stress-attempts
stress-attempts: kit
	$(PYTHON) study/stress_attempts.py $(ATTEMPTS) --jobs $(STRESS_JOBS)

# Loss split, weak-RF drain estimate and limiter set point, extracted core (outside CI)
WEAK_RF_POWERS := -20,-15,-12.5,-10
.PHONY: loss-split weak-rf-estimate limiter-setpoint
loss-split: netlist layout
	$(PYTHON) study/loss_split.py --jobs $(STUDY_JOBS) --out $(BUILD)/loss_split

weak-rf-estimate: netlist layout
	@rm -rf $(BUILD)/weak_rf_pins
	-$(SIGNOFF) sim study/harvester.toml pins --corner ff_hot --at pin_dbm=$(WEAK_RF_POWERS) --at vdd=1.2,1.5 --samples 0 -j $(STUDY_JOBS) --out $(BUILD)/weak_rf_pins > $(BUILD)/weak_rf_pins.log 2>&1
	$(PYTHON) study/weak_rf.py $(BUILD)/weak_rf_pins --idle doc/idle.csv

limiter-setpoint: netlist layout
	$(PYTHON) study/limiter/setpoint.py --jobs $(STUDY_JOBS) --out $(BUILD)/limiter

# Routes to the 5 dBm row at a 1.5 V cell, parts on the pins of the extracted core (outside CI)
ROUTE_JOBS ?= 4
ROUTE_B = $(SIGNOFF) sim study/routes/b/harvester.toml
.PHONY: routes routes-zero routes-a routes-b routes-c
routes: routes-zero routes-a routes-b routes-c

routes-zero: netlist layout
	$(PYTHON) study/routes/zero/route.py --bench ideal --out $(BUILD)/routes/zero/p188 --jobs $(ROUTE_JOBS) --set vset=1.88 --set gain=0.1
	$(PYTHON) study/routes/zero/route.py --bench ideal --out $(BUILD)/routes/zero/p195 --jobs $(ROUTE_JOBS) --set vset=1.95 --set gain=0.1
	$(PYTHON) study/routes/zero/route.py --bench ideal --out $(BUILD)/routes/zero/cell --jobs $(ROUTE_JOBS) --set vset=1.95 --set slope=-0.2333 --set gain=0.1
	$(PYTHON) study/routes/zero/route.py --bench ideal --out $(BUILD)/routes/zero/gated --jobs $(ROUTE_JOBS) --set vset=1.90 --set gain=0.1 --set gate_dbm=2.5
	$(PYTHON) study/routes/zero/route.py --bench device --out $(BUILD)/routes/zero/device_off --jobs $(ROUTE_JOBS) --set vset=1.92 --set offset=-0.3 --set gain=15
	$(SIGNOFF) sim study/routes/zero/harvester.toml ideal --corner ss_cold --at pin_dbm=5 --at vdd=1.5 --at step_db=0,3 --at vset=1.95 --at gain=0.1,0.3 --at smoothing=0.2 --samples 0 -j 4 --out $(BUILD)/routes/zero/smoothing
	$(SIGNOFF) sim study/routes/zero/harvester.toml threshold --corner tt,ss_cold,ff_hot --samples 0 -j 3 --out $(BUILD)/routes/zero/threshold

routes-a: netlist layout
	$(SIGNOFF) extract signoff/harvester.toml rectifier_core
	$(PYTHON) study/routes/a/run.py ss_cold_5dbm_1p5v ss_cold_5dbm_1p5v_end_bias
	$(SIGNOFF) sim study/routes/a/harvester.toml tau --corner ss_cold,tt --at vdd=1.5 --samples 0 -j 2 --out $(BUILD)/routes/a/tau
	cd study/routes/a && ngspice -b cv.sp

routes-b: netlist layout
	$(ROUTE_B) base --corner ss_cold --at pin_dbm=-8 --at vdd=1.2 --samples 0 -j 1 --out $(BUILD)/routes/b/base_m8
	$(ROUTE_B) base --corner ss_cold --at pin_dbm=5 --at vdd=1.5 --samples 0 -j 1 --out $(BUILD)/routes/b/base_p5
	$(ROUTE_B) route --corner ss_cold --at pin_dbm=-8 --at vdd=1.2 --samples 0 -j 1 --out $(BUILD)/routes/b/strong_ss_cold_m8
	$(ROUTE_B) route --corner ss_cold --at pin_dbm=-8 --at vdd=1.2 --at fingers_n=44 --at fingers_p=170 --at share_n=0.76 --at share_p=0.43 --samples 0 -j 1 --out $(BUILD)/routes/b/light_ss_cold_m8
	$(ROUTE_B) route --corner ss_cold --at pin_dbm=-8 --at vdd=1.2 --at fingers_n=1 --at fingers_p=1 --at share_n=0.76 --at share_p=0.43 --samples 0 -j 1 --out $(BUILD)/routes/b/control_ss_cold_m8
	cd study/routes/b && ngspice -b cv.sp

routes-c: netlist
	$(SIGNOFF) sim study/routes/c/harvester.toml pce -D core=thin --corner ss_cold --at pin_dbm=-8 --at vdd=1.2 --at m1_w=450 --at m1_l=0.48 --at m1_nf=45 --at m2_w=90 --at m2_l=0.25 --at m2_nf=9 --samples 0 -j 1 --out $(BUILD)/routes/c/thin_l30p5
	$(PYTHON) study/routes/c/points.py -j 2 $$(grep -v '^#' study/routes/c/points.txt)
	cd study/routes/c && ngspice -b devices.sp

# Rerun the design steps of the gate drive revision on the schematic with the drawn core's wiring (outside CI)
.PHONY: drive-steps
drive-steps: netlist layout
	$(SIGNOFF) extract signoff/harvester.toml rectifier_core
	$(PYTHON) study/drive_steps.py build/extracted/rectifier_core.spice --jobs $(STUDY_JOBS)

# Rerun the margin steps of the revised drive the same way (outside CI)
.PHONY: drive-margins
drive-margins: netlist layout
	$(SIGNOFF) extract signoff/harvester.toml rectifier_core
	$(PYTHON) study/drive_steps.py build/extracted/rectifier_core.spice --set margins --jobs $(STUDY_JOBS)
