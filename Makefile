# copdds build and checks

PYTHON ?= python3
CONFIG := signoff/copdds.toml
VVP := build/rtl/loopctl

.PHONY: all logic channel study test unit signoff clean

all: channel

# compile the loop logic for d_cosim
logic: $(VVP)

$(VVP): rtl/loopctl.sv rtl/loopctl_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ rtl/loopctl_cosim.sv rtl/loopctl.sv

# whole channel at typical: settle time, decoded input and power
channel: $(VVP)
	signoff sim $(CONFIG) channel --corner tt

study:
	$(PYTHON) model/loop_study.py

test: unit signoff

unit: $(VVP)
	$(PYTHON) -m pytest -q tests

signoff: $(VVP)
	signoff run $(CONFIG)

clean:
	rm -rf build
