# ------------------------------------------------------------------------------
#  Makefile   kabnegbiaspump build, simulation and sign-off
# ------------------------------------------------------------------------------

CORNER   ?= tt
ILOAD    ?= 100e-9
OFFSET   ?= 0.99e-3
PYTHON   ?= /usr/bin/python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)
PDK_ROOT ?= /opt/pdk
export PDK_ROOT

# Settings given on the command line are exported to every recipe. TEMP would
# reach iverilog, which takes it as its temporary folder, so none of them is.
unexport CORNER VDD TEMP ILOAD OFFSET

# A process name runs at its corner of the specification, with that corner's
# passives, and VDD or TEMP replace the corner's own where they are given.
RUN_CORNER := $(or $(filter tt ss_cold ff_hot,$(CORNER)),$(if $(filter ss,$(CORNER)),ss_cold),$(if $(filter ff,$(CORNER)),ff_hot))
RUN_AT     := $(if $(VDD),--at vdd=$(VDD)) $(if $(TEMP),--at temp=$(TEMP)) --at iload=$(ILOAD)

CONFIG   := signoff/kabnegbiaspump.toml
CORE     := signoff/pump_core.toml
SIMDIR   := build/signoff/kabnegbiaspump.sim.powerup/spec/powerup
MAGIC    := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

CELL_MODELS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
COSIM       := build/rtl/burst_ctrl_cosim.vvp
CORE_GDS    := build/layout/pump_core.gds
EXTRACTED   := build/extracted/pump_core.spice
LAYOUTS     := layout/clock_driver.tcl layout/pump_stage1.tcl layout/pump_stage2.tcl layout/pump_core.tcl

BLOCKS  := level_shifter stage2_out stage2_startup stage1 clock_driver divider_step \
           comparator_trip comparator_undecided comparator_coarse comparator_noise

.PHONY: all tools rtl gds layout extract sim model records datasheet blocks crossings npn noise ripple ref_ramp logic logic_benches flow unit test clean

all: rtl gds

# ------------------------------------------------------------------------------
#  Tools
# ------------------------------------------------------------------------------

tools:
	@tools/require.sh $(PYTHON)

# ------------------------------------------------------------------------------
#  Controller for co-simulation
# ------------------------------------------------------------------------------

rtl: tools $(COSIM)

$(COSIM): rtl/burst_ctrl.sv rtl/burst_ctrl_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#0 -o $@ -s burst_ctrl_cosim \
	    $(CELL_MODELS)/primitives.v $(CELL_MODELS)/sky130_fd_sc_hd.v \
	    rtl/burst_ctrl.sv rtl/burst_ctrl_cosim.sv

# ------------------------------------------------------------------------------
#  Pump core layout
# ------------------------------------------------------------------------------

gds: $(CORE_GDS)

# Each script draws one cell; the core script reads the three sub-cells.
$(CORE_GDS): $(LAYOUTS)
	mkdir -p build/layout
	$(MAGIC) layout/clock_driver.tcl </dev/null
	$(MAGIC) layout/pump_stage1.tcl </dev/null
	$(MAGIC) layout/pump_stage2.tcl </dev/null
	$(MAGIC) layout/pump_core.tcl </dev/null

# The sign-off deck leaves out the kit's P+ tap to n-well space (diff/tap.11),
# which tools/tap_space.py measures on the flattened core.
layout: tools $(CORE_GDS)
	signoff run $(CORE) --only drc,lvs,pex
	$(PYTHON) tools/tap_space.py $(CORE_GDS) pump_core
	$(KLAYOUT_PYTHON) tools/layout_png.py $(CORE_GDS) pump_core doc/pump_core_layout.png

# The whole-circuit benches simulate this extraction, which keeps the
# schematic's net names for probes; it fails unless LVS matches.
extract: $(EXTRACTED)

$(EXTRACTED): $(CORE_GDS) netlist/pump_core.spice netlist/clock_driver.spice netlist/pump_stage1.spice netlist/pump_stage2.spice
	signoff extract $(CORE) pump_core

# ------------------------------------------------------------------------------
#  Whole circuit at one corner
# ------------------------------------------------------------------------------

sim: rtl extract
	@test -n "$(RUN_CORNER)" || { echo "CORNER=$(CORNER): use tt, ss, ff, ss_cold or ff_hot"; exit 2; }
	signoff sim $(CONFIG) powerup --corner $(RUN_CORNER) $(RUN_AT) --samples 0
	$(PYTHON) tools/plot.py $(SIMDIR)/$(RUN_CORNER)_*/powerup.dat build/powerup_$(CORNER).png \
	    "powerup, $(RUN_CORNER)$(if $(VDD), $(VDD) V)$(if $(TEMP), $(TEMP) C), $(ILOAD) A load, extracted core"

# Model fit from block runs at one corner, model and transistor power-up
model: rtl extract
	@test -n "$(RUN_CORNER)" || { echo "CORNER=$(CORNER): use tt, ss, ff, ss_cold or ff_hot"; exit 2; }
	signoff sim $(CONFIG) model --corner $(RUN_CORNER) --samples 0 -j 1 --out build/model/$(RUN_CORNER)

# 1 ms of regulation at 0, 100 and 300 nA on each corner's fitted model, with
# the comparator noise estimate as a seeded offset for each decision. A corner
# whose fit is missing is fitted first; its bench may miss a row and still
# leave the parameters.
MODEL_CORNERS := tt ss_cold ff_hot

records: rtl extract
	for corner in $(MODEL_CORNERS); do \
	    test -f build/model/$$corner/spec/model/$$corner/model_parameters.json || \
	        signoff sim $(CONFIG) model --corner $$corner --samples 0 -j 1 --out build/model/$$corner || true; \
	    test -f build/model/$$corner/spec/model/$$corner/model_parameters.json || exit 1; \
	done
	$(PYTHON) tools/model.py records $(foreach corner,$(MODEL_CORNERS),build/model/$(corner)/spec/model/$(corner)/model_parameters.json)

# Datasheet from the last sign-off runs of both configurations, the long
# regulation runs and the model records. Without their results, make test and
# make ripple run first; a run that misses a row still leaves its figures,
# which the datasheet marks as missed.
datasheet: records
	test -f build/signoff/kabnegbiaspump/spec/values.csv -a -f build/signoff/pump_core/spec/values.csv || $(MAKE) test || true
	test -f build/ripple/spec/values.csv || $(MAKE) ripple || true
	$(PYTHON) tools/datasheet.py build/model/records.csv doc/datasheet.md

# ------------------------------------------------------------------------------
#  Block benches and crossings, on the schematic, outside sign-off
# ------------------------------------------------------------------------------

BLOCK_CONFIG := benches/blocks.toml
WHOLE        := benches/whole.toml
CROSS_FLAGS  := --schematic --samples 0 -j 2
CROSS_FIVE   := ss_cold_high_vdd,ss_hot_high_vdd,ff_cold_low_vdd,tt_low_passives,tt_high_passives
CROSS_PARTED := ss_cold_high_passives,ff_hot_low_passives

blocks: rtl
	signoff sim $(BLOCK_CONFIG) $(BLOCKS) --corner tt,ss_cold,ff_hot --schematic --samples 0

crossings: rtl extract
	signoff sim $(BLOCK_CONFIG) clock_driver --corner $(CROSS_FIVE),sf,fs,$(CROSS_PARTED) $(CROSS_FLAGS) --out build/crossings/clock_driver
	signoff sim $(BLOCK_CONFIG) stage1 --corner $(CROSS_FIVE),sf,fs $(CROSS_FLAGS) --out build/crossings/stage1
	signoff sim $(BLOCK_CONFIG) level_shifter stage2_out --corner $(CROSS_FIVE) $(CROSS_FLAGS) --out build/crossings/stage2
	signoff sim $(BLOCK_CONFIG) stage2_startup --corner sf,fs $(CROSS_FLAGS) --out build/crossings/stage2_startup
	signoff sim $(BLOCK_CONFIG) divider_step --corner $(CROSS_FIVE) $(CROSS_FLAGS) --out build/crossings/divider_step
	signoff sim $(BLOCK_CONFIG) comparator_undecided comparator_trip --corner $(CROSS_FIVE) $(CROSS_FLAGS) --out build/crossings/comparator
	signoff sim $(BLOCK_CONFIG) level_shifter_long --corner ss_cold,ss_cold_high_vdd $(CROSS_FLAGS) --out build/crossings/level_shifter_long
	signoff sim $(BLOCK_CONFIG) core --corner sf,fs,tt $(CROSS_FLAGS) --out build/crossings/core
	signoff sim $(WHOLE) powerup stress --corner ss_hot_high_vdd,ss_cold_high_vdd --at iload=0,300e-9 --samples 0 -j 2 --out build/crossings/whole
	signoff sim $(WHOLE) stress_settled --corner ss_cold_high_vdd,ff_cold_high_vdd --at iload=300e-9 --samples 0 -j 2 --out build/crossings/settled
	signoff sim $(WHOLE) powerup --corner ss_cold --samples 8 -j 2 --out build/crossings/startup_mismatch
	signoff sim $(WHOLE) core --corner ff_cold_low_vdd,ff_hot_low_passives --samples 0 -j 2 --out build/crossings/core_extracted
	signoff sim $(WHOLE) powerup --corner $(CROSS_PARTED),ff_cold_low_vdd --at iload=0,300e-9 --samples 0 -j 2 --out build/crossings/parted
	signoff sim $(WHOLE) margins --corner ss_cold,ss_hot_high_vdd,ff_cold_low_vdd,$(CROSS_PARTED) --samples 0 -j 2 --out build/crossings/margins

# Deep-n-well NPNs at start-up, on the schematic (Magic does not extract them)
npn: rtl
	signoff sim $(WHOLE) npn --corner tt,ss_cold,ff_hot --schematic --at iload=0,300e-9 --samples 0 --out build/npn

# Comparator noise estimate, and long regulation at ff_hot with 300 nA and a
# random offset for each decision at twice the estimate (OFFSET, V rms)
noise: rtl extract
	signoff sim $(BLOCK_CONFIG) comparator_noise --corner tt,ss_cold,ff_hot --schematic --samples 0 --out build/noise/estimate
	signoff sim $(WHOLE) regulate_long --corner ff_hot --at iload=300e-9 --at noise_rms=$(OFFSET) --samples 0 --out build/noise/regulate

# 160 us of regulation at 300 nA with each corner's comparator noise estimate
# as a seeded offset for each decision, ripple over at least 120 us
RIPPLE_CORNERS := tt,ss_cold,ff_hot,tt_low_passives,tt_high_passives

ripple: rtl extract
	signoff sim $(WHOLE) regulate_long --corner $(RIPPLE_CORNERS) --at iload=300e-9 --samples 0 -j 2 --out build/ripple

# Power-up with VREF rising until 200 us after reset release, at tt
ref_ramp: rtl extract
	signoff sim $(WHOLE) powerup_ref_ramp --corner tt --samples 0 -j 1 --out build/ref_ramp

# ------------------------------------------------------------------------------
#  Controller benches in Icarus, around the model (model/*.sv)
# ------------------------------------------------------------------------------

logic_benches: tools
	$(PYTHON) tools/logic.py --out build/logic

logic: logic_benches flow

# ------------------------------------------------------------------------------
#  Controller through the OpenROAD flow
# ------------------------------------------------------------------------------

flow:
	signoff sim $(CONFIG) flow --samples 0 -j 1

# ------------------------------------------------------------------------------
#  Tests and sign-off
# ------------------------------------------------------------------------------

unit: tools
	$(PYTHON) -m pytest -q tests

# The tap space and both configurations run, and the target fails if any does.
test: rtl extract unit
	status=0; $(PYTHON) tools/tap_space.py $(CORE_GDS) pump_core || status=1; \
	    signoff run $(CORE) || status=1; signoff run $(CONFIG) || status=1; exit $$status

clean:
	rm -rf build
