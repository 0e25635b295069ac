# copdds build and checks

PYTHON ?= python3
CONFIG := signoff/copdds.toml
VVP := build/rtl/loopctl
ARRAY := build/gds/idac_array.gds
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

.PHONY: all model deps logic layout channel study test unit signoff offset int2_offset crossed sweep plots clean

all: model

# the model at typical: block runs, then SNDR, dynamic range and THD
model: $(ARRAY) deps
	signoff sim $(CONFIG) model --corner tt

# Python packages that the scripts and tests import
deps:
	@$(PYTHON) -c "import numpy, pytest" 2>/dev/null || $(PYTHON) -m pip install -q numpy pytest

# compile the loop logic for d_cosim
logic: $(VVP)

$(VVP): rtl/loopctl.sv rtl/loopctl_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ rtl/loopctl_cosim.sv rtl/loopctl.sv

# draw the DAC unit array from the kit's PCells
layout: $(ARRAY)

$(ARRAY): layout/idac_array.py
	$(KLAYOUT) -r layout/idac_array.py

# whole channel at typical: settle time, decoded input, power and the model's agreement
channel: $(VVP) $(ARRAY) deps
	signoff sim $(CONFIG) channel --corner tt

# channel offset at 0 mV, two mismatch samples at the corners that the sign-off leaves out
OFFSET_CORNERS := ss_cold,ss_hot,ff_hot
offset: $(VVP) $(ARRAY)
	signoff sim $(CONFIG) offset --corner $(OFFSET_CORNERS) --samples 2 --out build/signoff/offset

# int2's input offset over 40 fixed-seed mismatch samples at typical (not part of CI)
int2_offset:
	signoff sim $(CONFIG) int2_offset --corner tt --samples 40 --out build/signoff/int2_offset

# each block's shortest bench at the crossed corners (not part of CI)
CROSSED := ff_hot_low,ff_cold,ss_cold_fastrc,ff_hot_slowrc
crossed: $(VVP) $(ARRAY)
	for bench in bias_start gm1_loops int2_step comp_speed dac_units; do \
	  signoff sim benches/crossed_corners.toml $$bench --corner $(CROSSED) --samples 2 \
	    --out build/signoff/crossed_$$bench || exit 1; \
	done

# longer channel sweep at typical: more inputs and more mismatch samples (not part of CI)
sweep: $(VVP) $(ARRAY)
	signoff sim $(CONFIG) channel --corner tt --at vin=-0.1,-0.05,0.05,0.1 --samples 0 \
	  --out build/signoff/sweep_inputs
	signoff sim $(CONFIG) offset --corner tt --samples 6 --out build/signoff/sweep_offset

study:
	$(PYTHON) model/loop_study.py

# datasheet plots from the runs of the last sign-off
RUNS := build/signoff/copdds/spec
CORNERS := tt ss_cold ss_hot ff_hot
plots: $(ARRAY)
	$(PYTHON) doc/plots/plot_spectrum.py $(RUNS)/model/tt/model_spectrum.csv doc/plots/model_spectrum_tt.png
	$(PYTHON) doc/plots/plot_sndr_level.py $(foreach c,$(CORNERS),$(c)=$(RUNS)/model/$(c)/command.log) \
	  doc/plots/model_sndr_level.png
	$(PYTHON) doc/plots/plot_wake.py $(RUNS)/channel/tt/code.txt doc/plots/wake_tt.png
	$(KLAYOUT) -r doc/plots/plot_idac_array.py

# One after the other: each sign-off fills every core, and the unit tests run beside it
# delayed the sign-off's short benches by more than they saved (CPU time record).
test: unit layout signoff

unit: $(VVP) deps
	$(PYTHON) -m pytest -q tests

signoff: $(VVP) $(ARRAY) deps
	signoff run signoff/idac_array.toml
	signoff run $(CONFIG)

clean:
	rm -rf build
