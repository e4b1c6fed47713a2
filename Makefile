PYTHON ?= python3
CONFIG := signoff/whetra.toml

.PHONY: all rtl pi test pytest rtl-test signoff calibrate bench powerup clean

all: rtl

# LOGIC FOR CO-SIMULATION
rtl: build/rtl/cal_fsm.vvp

build/rtl/cal_fsm.vvp: rtl/cal_fsm.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# PI SYNTHESIS
# The core figures come from its Y11 at tt (R2 = 1/Re, C_dev = Im/omega);
# the bank unit figures from the bank's own AC sweep.
PI_ARGS := pi --r2 79.0 --cdev 1.080e-12 --rv 30.375 \
	--unit-mim 146.47e-15 --unit-cj 42.29e-15 --unit-q-on 73.2 --unit-q-off 9.33 --centre 5 --c-dc 30e-12 \
	--out circuit/pi_match.spice

pi:
	$(PYTHON) -m whetra.match $(PI_ARGS)

# TESTS
test: all pytest rtl-test signoff

pytest:
	$(PYTHON) -m pytest -q tests

rtl-test:
	mkdir -p build/rtl
	iverilog -g2012 -o build/rtl/tb_cal_fsm.vvp rtl/tb_cal_fsm.sv rtl/cal_fsm.sv
	vvp -n build/rtl/tb_cal_fsm.vvp

signoff: all
	signoff run $(CONFIG)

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

# CALIBRATION FROM A SUPPLY RAMP (about 20 minutes a corner)
powerup: all
	signoff sim bench/powerup.toml powerup --corner tt
	signoff sim bench/powerup.toml powerup --corner ss_cold --out build/signoff/powerup_ss_cold
