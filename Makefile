PYTHON ?= python3
CONFIG := signoff/whetra.toml

.PHONY: all rtl layout extract layout-plots pi test pytest rtl-test signoff signoff-blocks signoff-whetra rf-rc rf-rc-in-turn calibrate bench twotone powerup calibrate-mid crossings antenna datasheet-plots datasheet-antenna flow clean

all: rtl layout extract

# LOGIC FOR CO-SIMULATION
rtl: build/rtl/cal_fsm.vvp

build/rtl/cal_fsm.vvp: rtl/cal_fsm.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# PLACE AND ROUTE OF THE LOGIC
# The stock ORFS flow on sky130hd, in build/flow (about two minutes)
flow:
	$(PYTHON) flow/flow.py

# LAYOUT
# Each script runs in its own folder under build/layout, where Magic leaves the
# generated device cells, and writes the block's GDS into build/gds.
LAYOUTS := lna_core bank bias decap
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: $(LAYOUTS:%=build/gds/%.gds)

build/gds/%.gds: layout/%.tcl
	rm -rf build/layout/$*
	mkdir -p build/layout/$* build/gds
	cd build/layout/$* && magic -dnull -noconsole -rcfile $(MAGICRC) ../../../layout/$*.tcl < /dev/null > magic.log 2>&1 \
	    || { tail -n 20 magic.log; exit 1; }
	! grep -n "^Error" build/layout/$*/magic.log || { echo "error: layout/$*.tcl stopped on an error" >&2; exit 1; }
	test -s build/layout/$*/$*.gds || { echo "error: layout/$*.tcl wrote no $*.gds" >&2; exit 1; }
	cp build/layout/$*/$*.gds $@

# The drawn blocks with capacitance only and their parallel fingers merged,
# for the whole circuit's configuration (signoff/whetra.toml): the core's 348
# fingers, the decap's 352 and the bank's 124 would otherwise make up most of
# the transistors that every whole-circuit transient evaluates at each step.
# The RF rows are run again with the core's wire resistance by make rf-rc
# (bench/rf_rc.toml), and each block's own configuration signs off its own
# extraction.
DRAWN := lna_core bank bias decap
extract: $(DRAWN:%=build/extracted/%_merged.spice)

build/extracted/%_merged.spice: build/gds/%.gds bench/extract.toml whetra/merge_fingers.py
	rm -f build/extracted/$*.spice
	signoff extract bench/extract.toml $*
	$(PYTHON) -m whetra.merge_fingers build/extracted/$*.spice $@

# Pictures for the README and the datasheet, committed with this rule as their generator
layout-plots: layout
	mkdir -p doc/plots
	for block in $(LAYOUTS); do $(PYTHON) -m whetra.layout_plot build/gds/$$block.gds doc/plots/$${block}_layout.png || exit 1; done

# PI SYNTHESIS
# The core figures come from its extracted Y11 at tt with the coils (R2 =
# 1/Re, C_dev = Im/omega, bench/lna_core_y11.sp in signoff/lna_core.toml); the
# bank unit figures from the extracted bank's own AC sweep (bench/bank_step.sp);
# the antenna node's 245 fF from the core's extraction (the DC block's bottom
# plates and pi_a's wiring). C_L is met at code 4, and the virtual resistance
# of 27.5 ohm keeps the loss under 2 dB.
PI_ARGS := pi --r2 67.54 --cdev 1.6673e-12 --rv 27.5 \
	--unit-mim 154.39e-15 --unit-cj 39.51e-15 --unit-q-on 42.04 --unit-q-off 8.64 --centre 4 --c-dc 30e-12 \
	--c-port 245e-15 --out circuit/pi_match.spice

pi:
	$(PYTHON) -m whetra.match $(PI_ARGS)

# TESTS
# The calibration and model benches keep two ngspice runs busy for each one
# that signoff counts, so the whole circuit's configuration is given two cores
# fewer than the machine has. The RF rows with wire resistance run beside it
# one corner at a time, which keeps the cores at about their number.
WHETRA_CORES := $(shell cores=$$(nproc); echo $$(( cores > 3 ? cores - 2 : 1 )))

test: all pytest rtl-test
	$(MAKE) --no-print-directory -j2 signoff rf-rc-in-turn

pytest:
	$(PYTHON) -m pytest -q tests

rtl-test:
	mkdir -p build/rtl
	iverilog -g2012 -o build/rtl/tb_cal_fsm.vvp rtl/tb_cal_fsm.sv rtl/cal_fsm.sv
	vvp -n build/rtl/tb_cal_fsm.vvp

# Configurations side by side, each into its own log, printed in turn at the
# end. A configuration that fails does not stop the others, and the target
# fails after all have finished.
BLOCK_CONFIGS := $(LAYOUTS:%=signoff/%.toml)

define signoff_runs
	@mkdir -p build/signoff; \
	pids=""; for config in $(1); do \
	    name=$$(basename $$config .toml); \
	    signoff run $(2) $$config > build/signoff/$$name.log 2>&1 & pids="$$pids $$!"; \
	done; \
	failed=""; set -- $(1); for pid in $$pids; do \
	    wait $$pid || failed="$$failed $$1"; shift; \
	done; \
	for config in $(1); do \
	    echo "==== signoff run $$config"; cat build/signoff/$$(basename $$config .toml).log; \
	done; \
	test -z "$$failed" || { echo "error: signoff failed for$$failed" >&2; exit 1; }
endef

signoff: all
	@status=0; \
	$(MAKE) --no-print-directory signoff-blocks || status=1; \
	$(MAKE) --no-print-directory signoff-whetra || status=1; \
	exit $$status

signoff-blocks: all
	$(call signoff_runs,$(BLOCK_CONFIGS))

signoff-whetra: all
	$(call signoff_runs,$(CONFIG),-j $(WHETRA_CORES))

# RF ROWS WITH THE CORE'S WIRE RESISTANCE
# Every corner side by side, sparam, noise, stability and the package in
# turn; a missed row fails the target.
RF_RC_BENCHES := sparam noise stability package

define newline


endef

rf-rc: all
	mkdir -p build/signoff
	$(foreach bench,$(RF_RC_BENCHES),$(call corner_runs,bench/rf_rc.toml $(bench),$(CORNERS),rf_rc_$(bench))$(newline))

rf-rc-in-turn: all
	mkdir -p build/signoff
	$(foreach bench,$(RF_RC_BENCHES),$(call corner_runs_in_turn,bench/rf_rc.toml $(bench),$(CORNERS),rf_rc_$(bench))$(newline))

# MAIN JOB: whole-circuit calibration at tt
calibrate: all
	signoff sim $(CONFIG) function --corner tt

# ONE BENCH AT ONE CORNER: make bench BENCH=sparam CORNER=tt
BENCH ?= sparam
CORNER ?= tt
bench: all
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

clean:
	rm -rf build

# TWO-TONE INTERCEPT AT TT
twotone:
	signoff sim $(CONFIG) twotone --corner tt

# RECORDS OUTSIDE CI
# One signoff sim a corner, side by side, each in its own folder. A corner
# that fails is reported at the end and the others still run.
CORNERS := tt ss_hot ss_cold ff_cold

define corner_runs
	@pids=""; for corner in $(2); do \
	    signoff sim $(1) --corner $$corner --out build/signoff/$(3)_$$corner \
	        > build/signoff/$(3)_$$corner.log 2>&1 & pids="$$pids $$!"; \
	done; \
	failed=""; for pid in $$pids; do wait $$pid || failed="yes"; done; \
	for corner in $(2); do tail -n 4 build/signoff/$(3)_$$corner.log; done; \
	test -z "$$failed"
endef

# The same, one corner after the other
define corner_runs_in_turn
	@failed=""; for corner in $(2); do \
	    signoff sim $(1) --corner $$corner --out build/signoff/$(3)_$$corner \
	        > build/signoff/$(3)_$$corner.log 2>&1 || failed="yes"; \
	    tail -n 4 build/signoff/$(3)_$$corner.log; \
	done; \
	test -z "$$failed"
endef

# Calibration from a supply ramp, reset released 5 us after it (about 20 minutes)
powerup: all
	mkdir -p build/signoff
	$(call corner_runs,bench/powerup.toml powerup,$(CORNERS),powerup)

# Calibration from code 8 until the search ends (about 10 minutes)
calibrate-mid: all
	mkdir -p build/signoff
	$(call corner_runs,bench/calibrate_mid.toml calibrate_mid,$(CORNERS),calibrate_mid)

# Calibration from code 8 with a VSWR 2:1 antenna at 225 and 270 degrees, the
# phases of the longest search, at tt and ss_hot (about 10 minutes)
ANTENNA_CORNERS := tt ss_hot
antenna: all
	mkdir -p build/signoff
	$(call corner_runs,bench/antenna.toml antenna_225,$(ANTENNA_CORNERS),antenna_225)
	$(call corner_runs,bench/antenna.toml antenna_270,$(ANTENNA_CORNERS),antenna_270)

# Each block's shortest bench, and the whole calibration, at the crossings of
# the specification's ranges
CROSSINGS := x_ss_cold x_ff_hot x_ss_passives_low x_ff_passives_high
crossings: all
	mkdir -p build/signoff
	$(call corner_runs,bench/crossings.toml sparam,$(CROSSINGS),crossings_sparam)
	$(call corner_runs,bench/crossings.toml startup,$(CROSSINGS),crossings_startup)
	$(call corner_runs,bench/crossings.toml comparator,$(CROSSINGS),crossings_comparator)
	$(call corner_runs,bench/crossings.toml function,$(CROSSINGS),crossings_function)

# DATASHEET PLOTS
# Made by hand after a sign-off run of $(CONFIG) into build/signoff/whetra,
# and committed with this rule as their generator. The frequency bench runs
# two corners at a time.
DATASHEET_RUN := build/signoff/whetra
datasheet-plots: all
	mkdir -p build/signoff doc/plots
	$(call corner_runs,bench/datasheet.toml frequency,tt ss_hot,frequency)
	$(call corner_runs,bench/datasheet.toml frequency,ss_cold ff_cold,frequency)
	$(PYTHON) -m whetra.datasheet_plots $(DATASHEET_RUN) --frequency $(CORNERS:%=build/signoff/frequency_%) \
	    --trace $(DATASHEET_RUN)/spec/model/tt/cal_27_8_p.txt --corner tt --start-code 8 --offset-mv 2 \
	    --out doc/plots

# The model bench with the Pi coil at 0.9 and 1.1 at every corner, two model
# runs at a time (each keeps two ngspice runs busy)
datasheet-antenna: all
	mkdir -p build/signoff
	$(call corner_runs,bench/datasheet.toml model_coil_low,tt ss_hot,coil_low)
	$(call corner_runs,bench/datasheet.toml model_coil_low,ss_cold ff_cold,coil_low)
	$(call corner_runs,bench/datasheet.toml model_coil_high,tt ss_hot,coil_high)
	$(call corner_runs,bench/datasheet.toml model_coil_high,ss_cold ff_cold,coil_high)
