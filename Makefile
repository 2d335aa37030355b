# alpen-flip

PYTHON ?= python3
CONFIG := signoff/fcf.toml
# Every configuration in signoff/, the drawn leaves first and the whole channel last
CONFIGS := $(filter-out $(CONFIG) %.limits.toml,$(sort $(wildcard signoff/*.toml))) $(CONFIG)

.PHONY: all setup frame unit test signoff blocks ota-gain comparator-offset mismatch layout layout-plot clean
.PHONY: model-parameters model-mismatch model-records datasheet-plots datasheet-margins

all: cosim

include rtl/build.mk

# Python packages, once
setup: build/setup.stamp
build/setup.stamp: requirements.txt
	@mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore -r requirements.txt
	@touch $@

# Main job: full-scale frames of the trimmed channel at typical, with a plot
frame: setup all leaves
	signoff sim $(CONFIG) frame --corner tt
	$(PYTHON) -m scripts.plot_frame build/signoff/fcf.sim.frame/spec/frame/tt/frame_out.txt doc/frame_tt.png

# Own tests of the scripts and the logic
unit: setup all
	$(PYTHON) -m pytest -q tests

# Everything CI runs
test: unit signoff

# Every configuration runs, and the target fails at the end if any did not pass
# Four runs at a time take less CPU time than eight, which contend for memory.
SIGNOFF_JOBS ?= 4
signoff: setup all layout
	failed=""; for config in $(CONFIGS); do signoff run -j $(SIGNOFF_JOBS) $$config || failed="$$failed $$config"; done; \
	if test -n "$$failed"; then echo "signoff: failed:$$failed"; exit 1; fi

# Block benches at typical
BLOCK_BENCHES := ota_gain ota_loop ota_step ota_bias flip_switch sink_dac sink_step sink_noise cascode comparator comparator_recovery cosim_smoke
blocks: setup all leaves
	for bench in $(BLOCK_BENCHES); do signoff sim $(CONFIG) $$bench --corner tt --samples 0 || exit 1; done

# OTA gain over the output range at the corners that bound it
ota-gain: setup leaves
	signoff sim $(CONFIG) ota_gain --corner ff_hot
	signoff sim $(CONFIG) ota_gain --corner ss_cold

# Comparator offset over 20 fixed mismatch seeds
comparator-offset: setup leaves
	signoff sim $(CONFIG) comparator --corner tt --samples 20

# Rest level and comparator offset in the channel, 20 fixed mismatch seeds
mismatch: setup all leaves
	signoff sim $(CONFIG) offsets --corner tt --samples 20

# Drawn leaves, each by its own Magic script from the kit's device generators
# Each leaf is drawn in a folder of its own, because the generated device cells share names.
# The macro's script is no leaf: it is drawn after them, from their GDS.
LAYOUT_LEAVES := $(filter-out fcf_channel,$(basename $(notdir $(wildcard layout/fcf_*.tcl))))
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout:
	rm -rf build/layout
	for leaf in $(LAYOUT_LEAVES); do $(MAKE) --no-print-directory layout-$$leaf || exit 1; done
	$(MAKE) --no-print-directory layout-macro

# Leaves and macro that are missing or older than their scripts, for the targets that simulate them
LAYOUT_GDS := $(LAYOUT_LEAVES:%=build/layout/%.gds)
.PHONY: leaves layout-macro layout-fcf_channel channel-plot
leaves: $(LAYOUT_GDS) build/layout/fcf_channel.gds
build/layout/%.gds: layout/%.tcl layout/lib/draw.tcl
	$(MAKE) --no-print-directory layout-$*

# One leaf alone, leaving the others in place
layout-%: layout/%.tcl layout/lib/draw.tcl
	rm -rf build/layout/$* build/layout/$*.gds
	mkdir -p build/layout/$*
	cd build/layout/$* && $(MAGIC) ../../../layout/$*.tcl < /dev/null > magic.log 2>&1
	test -f build/layout/$*/$*.gds || { tail -20 build/layout/$*/magic.log; exit 1; }
	cp build/layout/$*/$*.gds build/layout/

# The channel macro from the drawn leaves, with its LEF abstract
build/layout/fcf_channel.gds: $(LAYOUT_GDS) layout/fcf_channel.tcl layout/lib/draw.tcl
	$(MAKE) --no-print-directory layout-macro

layout-fcf_channel: layout-macro
layout-macro:
	rm -rf build/layout/fcf_channel build/layout/fcf_channel.gds build/layout/fcf_channel.lef
	mkdir -p build/layout/fcf_channel
	cd build/layout/fcf_channel && $(MAGIC) ../../../layout/fcf_channel.tcl < /dev/null > magic.log 2>&1
	test -f build/layout/fcf_channel/fcf_channel.gds || { tail -20 build/layout/fcf_channel/magic.log; exit 1; }
	grep "fcf_channel:" build/layout/fcf_channel/magic.log
	cp build/layout/fcf_channel/fcf_channel.gds build/layout/fcf_channel/fcf_channel.lef build/layout/

# Picture of the drawn leaves at one scale, for the documents
layout-plot: layout
	$(PYTHON) scripts/plot_layout.py doc/leaves_layout.png $(foreach leaf,$(LAYOUT_LEAVES),build/layout/$(leaf).gds) --scale 3

# Picture of the channel macro with its leaves outlined, at the leaves' scale
channel-plot: build/layout/fcf_channel.gds
	$(PYTHON) scripts/plot_layout.py doc/channel_layout.png build/layout/fcf_channel.gds --scale 3 --outline

# Short benches at the crossed corners, one corner at a time with CROSSED_JOBS runs at once, outside CI
# Every corner goes ahead after a failure, so that one pass lists them all, and the target fails at the end.
CROSSED_CONFIG := crossed/fcf_crossed.toml
CROSSED_CORNERS := ss_cold_1v89 ff_hot_1v71 ss_hot_rc_low ss_cold_rc_low ff_hot_rc_high ff_cold_rc_high sf_hot sf_cold fs_hot fs_cold
CROSSED_BENCHES := $(BLOCK_BENCHES) step loop frame
CROSSED_JOBS ?= 4
.PHONY: crossed
crossed: setup all leaves
	mkdir -p build/crossed
	rm -f build/crossed/failed.txt
	for corner in $(CROSSED_CORNERS); do \
		signoff sim $(CROSSED_CONFIG) $(CROSSED_BENCHES) --corner $$corner --samples 0 -j $(CROSSED_JOBS) \
			--out build/crossed/$$corner > build/crossed/$$corner.log 2>&1 \
			|| echo "$$corner exit $$?" >> build/crossed/failed.txt; \
		cat build/crossed/$$corner.log; \
	done
	@if test -s build/crossed/failed.txt; then echo "crossed: failed corners"; cat build/crossed/failed.txt; exit 1; fi
	@echo "crossed: every run completed, rows met"

# Control logic through the stock OpenROAD flow, in build/flow
.PHONY: flow
flow: setup
	$(PYTHON) -m scripts.flow

# Control logic in Icarus: the self-checking bench and the reset test
# trim-population trims 1,000 mismatch draws with the logic and writes doc/trim_residual_histogram.png
.PHONY: logic trim-population
logic: setup
	$(PYTHON) -m logic.bench
	$(PYTHON) -m logic.reset

trim-population: setup
	$(PYTHON) -m logic.population

# Channel model: typical parameters and mismatch sigmas for model/parameters, then long records
model-parameters: setup all leaves
	signoff sim $(CONFIG) model --corner tt --samples 0 --out build/model_tt
	cp build/model_tt/spec/model/tt/parameters.json model/parameters/tt.json

model-mismatch: setup all leaves
	signoff sim $(CONFIG) sink_dac offsets --corner tt --samples 20 --out build/model_mismatch
	$(PYTHON) -m model.mismatch build/model_mismatch model/parameters/mismatch.json \
		--command "signoff sim $(CONFIG) sink_dac offsets --corner tt --samples 20"

model-records: setup
	$(PYTHON) -m model.records --frames 10000

# Datasheet curves at typical, schematic and extracted leaves side by side
# Cf is sized on the extraction, so the schematic run misses gain_tt and exits 1; its curves are drawn all the same.
datasheet-plots: setup all leaves
	-signoff sim $(CONFIG) inl step --corner tt --samples 0 --schematic --out build/datasheet_schematic
	signoff sim $(CONFIG) inl step --corner tt --samples 0 --out build/datasheet_extracted
	$(PYTHON) -m scripts.plot_datasheet transfer build/datasheet_schematic/spec/inl/tt/run.log \
		build/datasheet_extracted/spec/inl/tt/run.log doc/transfer_tt.png
	$(PYTHON) -m scripts.plot_datasheet settling build/datasheet_schematic/spec/step/tt/step_out.txt \
		build/datasheet_extracted/spec/step/tt/step_out.txt doc/settling_tt.png

# Datasheet margins at every corner: latest signal arrival at 20 uA and overload recovery
datasheet-margins: setup all leaves
	signoff sim $(CONFIG) arrival overload --samples 0 -j 4 --out build/datasheet_margins

clean:
	rm -rf build spec
