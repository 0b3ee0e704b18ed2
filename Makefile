SHELL := /bin/bash
VENV := build/venv
PYTHON := $(VENV)/bin/python

# the kit, where the shell names none; xschemrc reads both
export PDK_ROOT ?= /opt/pdk
export PDK ?= sky130A

# benches' post scripts and the tests run on the pinned packages
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
XSCHEM_FLAGS := -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1'

SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/xschem/%.spice,$(SCHEMATICS))

.PHONY: all netlist rtl venv layout layout-plots test signoff channel nomograph compression crossings plots clean

all: netlist rtl venv layout logic-images model

venv: $(VENV)/installed

# python3.11 where the machine has it; the image's /usr/bin/python3 is newer than the pins
$(VENV)/installed: requirements.txt
	@mkdir -p build
	$$(command -v python3.11 || command -v python3) -m venv $(VENV)
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	@touch $@

netlist: $(NETLISTS)

# xschem exits 1 with no netlist where HOME has no .xschem folder
build/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sym) xschem/xschemrc
	@mkdir -p build/xschem "$${HOME:-/tmp}/.xschem"
	cd xschem && xschem $(XSCHEM_FLAGS) -o ../build/xschem $*.sch
	@test -s $@ || { echo "xschem wrote no netlist for $*"; exit 1; }

# the core's netlist carries its stages
build/xschem/tia_core.spice: xschem/tia_stage.sch

# drawn blocks, each script writes its cell and the generated devices beside it
LAYOUTS := post_amp mean_detector tia_core
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: $(patsubst %,build/layout/%.mag,$(LAYOUTS))

# a stale cell would be loaded and drawn over, so it goes first
build/layout/%.mag: layout/%.tcl layout/shapes.tcl
	@mkdir -p build/layout
	rm -f $@
	cd build/layout && $(MAGIC) ../../layout/$*.tcl > $*.log 2>&1 < /dev/null
	@test -s $@ || { echo "magic wrote no layout for $*, see build/layout/$*.log"; exit 1; }

# outside CI: GDS from Magic, then a picture of each drawn block
LAYER_PROPERTIES := $(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp

layout-plots: $(patsubst %,doc/img/%_layout.png,$(LAYOUTS))

build/layout/%.gds: build/layout/%.mag
	printf 'load %s\ngds write %s.gds\nquit -noprompt\n' $* $* > build/layout/$*_gds.tcl
	cd build/layout && $(MAGIC) $*_gds.tcl > $*_gds.log 2>&1 < /dev/null
	@test -s $@ || { echo "magic wrote no GDS for $*"; exit 1; }

doc/img/%_layout.png: build/layout/%.gds scripts/layout_png.py
	klayout -zz -r scripts/layout_png.py -rd gds=$< -rd png=$@ -rd lyp=$(LAYER_PROPERTIES)

test: all
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/cactus_eye.toml

rtl: build/rtl/cal_sar.vvp

# the image for d_cosim, topped by the one-vector wrapper
build/rtl/cal_sar.vvp: rtl/cal_sar.sv
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -s cal_sar_cosim -o $@ $<

# main job: the channel at typical, chip errors and duty-cycle distortion
channel: all
	signoff sim signoff/cactus_eye.toml channel --corner tt

# outside CI: every curve and layout picture of the datasheet
plots: all model-records layout-plots flow-plot
	$(PYTHON) scripts/datasheet_plots.py

# block benches at the corner crossings, into doc/crossings.md
crossings: all
	$(PYTHON) scripts/crossings.py

nomograph: venv
	$(PYTHON) scripts/nomograph.py

# stage, clamp, body tap and feedback capacitor over seven corners, about ten minutes on two cores
compression: netlist venv
	$(PYTHON) scripts/compression_map.py

clean:
	rm -rf build

# calibration logic: stock flow on sky130hd, timed at slow and fast, about a minute on two cores
FLOW_SOURCES := rtl/cal_sar.sv flow/run.sh flow/config.mk flow/constraint.sdc flow/sta.tcl

.PHONY: flow flow-plot flow-drc

flow: build/flow/cal_sar.gds

build/flow/cal_sar.gds: $(FLOW_SOURCES)
	@mkdir -p build/flow
	flow/run.sh build/flow > build/flow/figures.txt
	@cat build/flow/figures.txt

# outside CI: the routed block from the flow's final GDS
flow-plot: doc/img/cal_sar_layout.png

doc/img/cal_sar_layout.png: build/flow/cal_sar.gds scripts/layout_png.py
	klayout -zz -r scripts/layout_png.py -rd gds=$< -rd png=$@ -rd lyp=$(LAYER_PROPERTIES)

# outside CI: Magic's full DRC deck on the routed block
flow-drc: build/flow/cal_sar.gds flow/magic_drc.tcl
	cd build/flow && $(MAGIC) ../../flow/magic_drc.tcl > magic_drc.log 2>&1 < /dev/null
	@grep -q '^magic_drc_errors = 0$$' build/flow/magic_drc.log || { grep '^drc\|^magic' build/flow/magic_drc.log; echo "see build/flow/magic_drc.log"; exit 1; }
	@grep '^magic_drc_errors' build/flow/magic_drc.log

# calibration logic in Icarus: the self-checking bench around the trim path model, and the reset test
LOGIC_BENCHES := cal_sar_bench cal_sar_reset

.PHONY: logic logic-images

logic-images: $(patsubst %,build/logic/%.vvp,$(LOGIC_BENCHES))

build/logic/%.vvp: benches/%.sv rtl/cal_sar.sv
	@mkdir -p build/logic
	iverilog -g2012 -Wall -s $* -o $@ rtl/cal_sar.sv $<

logic: venv
	$(PYTHON) -m cactus_eye.logic_bench

# behavioural model of the front end
model: build/model/front_end.osdi

build/model/front_end.osdi: model/front_end.va
	@mkdir -p build/model
	openvaf $< -o $@

# long records on the model, outside CI, each from the model bench's fit at every corner
MODEL_CORNERS := tt ss_cold ff_hot
MODEL_SOURCES := model/front_end.va cactus_eye/model_bench.py cactus_eye/model_fit.py benches/tia_ac.sp benches/tia_noise.sp benches/tia_loads.inc

define model_fit
build/signoff/model_$(1)/spec/model/$(1)/model_parameters.json: $(MODEL_SOURCES) build/model/front_end.osdi $(NETLISTS) $(patsubst %,build/layout/%.mag,$(LAYOUTS)) $(VENV)/installed
	signoff sim signoff/cactus_eye.toml model --corner $(1) --out build/signoff/model_$(1) > build/model_fit_$(1).log 2>&1
	@test -s $$@ || { echo "the model bench left no fit at $(1), see build/model_fit_$(1).log"; exit 1; }
endef
$(foreach corner,$(MODEL_CORNERS),$(eval $(call model_fit,$(corner))))

MODEL_FITS := $(foreach corner,$(MODEL_CORNERS),build/signoff/model_$(corner)/spec/model/$(corner)/model_parameters.json)

.PHONY: model model-fits model-sensitivity model-eye model-compression model-records

model-fits: $(MODEL_FITS)

model-sensitivity: $(MODEL_FITS)
	$(PYTHON) scripts/model_records.py sensitivity

model-eye: $(MODEL_FITS)
	$(PYTHON) scripts/model_records.py eye

model-compression: $(MODEL_FITS)
	$(PYTHON) scripts/model_records.py compression

model-records: model-sensitivity model-eye model-compression
