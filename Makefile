# alpen-flip

PYTHON ?= python3
CONFIG := signoff/fcf.toml
CONFIGS := signoff/fcf.toml signoff/fcf_core.toml

.PHONY: all setup frame unit test signoff blocks ota-gain comparator-offset mismatch layout layout-plot clean

all: cosim

include rtl/build.mk

# Python packages, once
setup: build/setup.stamp
build/setup.stamp: requirements.txt
	@mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore -r requirements.txt
	@touch $@

# Main job: full-scale frames of the trimmed channel at typical, with a plot
frame: setup all
	signoff sim $(CONFIG) frame --corner tt
	$(PYTHON) -m scripts.plot_frame build/signoff/fcf.sim.frame/spec/frame/tt/frame_out.txt doc/frame_tt.png

# Own tests of the scripts and the logic
unit: setup all
	$(PYTHON) -m pytest -q tests

# Everything CI runs
test: unit signoff

signoff: setup all layout
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

# Block benches at typical
BLOCK_BENCHES := ota_gain ota_loop ota_step ota_bias flip_switch sink_dac sink_step sink_noise cascode comparator cosim_smoke
blocks: setup all
	for bench in $(BLOCK_BENCHES); do signoff sim $(CONFIG) $$bench --corner tt --samples 0 || exit 1; done

# OTA gain over the output range at the corners that bound it
ota-gain: setup
	signoff sim $(CONFIG) ota_gain --corner ff_hot
	signoff sim $(CONFIG) ota_gain --corner ss_cold

# Comparator offset over 20 fixed mismatch seeds
comparator-offset: setup
	signoff sim $(CONFIG) comparator --corner tt --samples 20

# Rest level and comparator offset in the channel, 20 fixed mismatch seeds
mismatch: setup
	signoff sim $(CONFIG) offsets --corner tt --samples 20

# Filter core layout, drawn in Magic from the kit's device generators
layout:
	rm -rf build/layout
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc ../../layout/fcf_core.tcl < /dev/null > magic.log 2>&1

# Picture of the core layout for the documents
layout-plot: layout
	$(PYTHON_EXE) scripts/plot_layout.py build/layout/fcf_core.gds doc/fcf_core_layout.png --width 1200

clean:
	rm -rf build spec
