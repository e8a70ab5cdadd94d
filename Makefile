# wien: self-calibrating 1.000 MHz Wien RC oscillator on IHP SG13G2.
#   make osc      the main job: the whole oscillator at typical, trimmed by the calibration
#                 logic on the model, then on transistors at the code found
#   make test     the project's tests: own unit tests, then signoff run on every
#                 configuration in signoff/, then the pending list
#   make bench B=NAME [CORNER=tt]   one bench at one corner while designing

PYTHON ?= python3
CORNER ?= tt
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: test unit layout margins signoff pending osc bench rtl logic clean
LOGIC_DIR ?= build/logic

KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

test: unit layout margins signoff pending

unit:
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py' -v

# the drawn core: build/gds/wien_ota.gds, wien_res.gds, wien_arms.gds
layout:
	mkdir -p build/gds
	KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -r layout/core.py

# the drawn core's distances to LU.b and the wide-line spacings, for the datasheet
margins: layout
	$(PYTHON) layout/margins.py build/gds/*.gds

signoff:
	@set -e; for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c; done

pending:
	@echo "== signoff/pending: open items"; cat signoff/pending

osc:
	signoff sim signoff/wien.toml calib --corner tt

bench:
	signoff sim signoff/wien.toml $(B) --corner $(CORNER)

# the calibration logic and the model compile together (Icarus)
rtl:
	mkdir -p build/rtl
	iverilog -g2012 -o build/rtl/tb_calib.vvp rtl/wien_cal.sv model/wien_osc_model.sv model/tb_calib.sv

# the logic's self-checking bench around the model and its reset test (bench logic);
# prints failures = N and unknowns = N
logic:
	@mkdir -p $(LOGIC_DIR)
	@iverilog -g2012 -o $(LOGIC_DIR)/tb_logic.vvp rtl/wien_cal.sv model/wien_osc_model.sv model/tb_logic.sv
	@iverilog -g2012 -o $(LOGIC_DIR)/tb_reset.vvp rtl/wien_cal.sv model/tb_reset.sv
	@vvp -n $(LOGIC_DIR)/tb_logic.vvp
	@vvp -n $(LOGIC_DIR)/tb_reset.vvp

clean:
	rm -rf build
