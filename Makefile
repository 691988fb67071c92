# orrery-downmix build and test

SHELL := /bin/bash
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/sch/%.spice,$(SCHEMATICS))
CONFIGS := $(wildcard signoff/*.toml)

.PHONY: all netlist model rtl layout pex test signoff receiver crossings band noise lo-load logic flow plots area clean

all: netlist rtl layout receiver

netlist: $(NETLISTS) build/sch/core.spice

model: build/model/orrery_rx.osdi

# the model is loaded by every simulation of signoff/orrery.toml, so it is built with the logic
rtl: build/rtl/cal_fsm.vvp build/rtl/cal_iq.vvp model

layout: build/layout/trim_dac.gds build/layout/mixer.gds build/layout/bb_load.gds build/layout/core.gds pex pair

# Simulation netlist of the drawn core: Magic's extraction, as the sign-off's extract command
# writes it for signoff/core.toml with the schematic's net names, with each transistor's fingers
# merged into one instance
pex: build/pex/core.spice

build/pex/core.spice: build/layout/core.gds build/sch/core.spice scripts/merge_parallel.tcl
	@mkdir -p build/pex
	@rm -f build/extracted/core.spice
	signoff extract signoff/core.toml core
	tclsh scripts/merge_parallel.tcl build/extracted/core.spice $@

# xschem exits 0 even when it writes nothing, so the subckt line is checked
build/sch/%.spice: xschem/%.sch
	@mkdir -p build/sch $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --preinit 'set top_is_subckt 1' \
	  --tcl 'set undo_type memory' -o $(CURDIR)/build/sch -N $*.spice $< >/dev/null
	@grep -q '^\.subckt $* ' $@ || { echo "no subckt $* in $@"; rm -f $@; exit 1; }

# Magic exits 0 after a script error, so the GDS is removed first and checked after
build/layout/%.gds: layout/%.tcl layout/devices.tcl
	@mkdir -p build/layout
	@rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< </dev/null >$*.log 2>&1
	@test -s $@ || { echo "no $@, see build/layout/$*.log"; exit 1; }

# The core script draws every block cell again before it places them. It waits for the
# blocks' own builds, since both write the same .mag files under make -j.
build/layout/core.gds: build/layout/trim_dac.gds build/layout/mixer.gds build/layout/bb_load.gds

# core schematic for LVS: the three blocks and the core's own netlist
build/sch/core.spice: build/sch/mixer.spice build/sch/bb_load.spice build/sch/trim_dac.spice spice/core.spice
	cat $^ > $@

build/model/orrery_rx.osdi: model/orrery_rx.va
	@mkdir -p build/model
	openvaf $< -o $@

build/rtl/cal_fsm.vvp: rtl/cal_fsm.sv
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $<

build/rtl/cal_iq.vvp: rtl/cal_iq.sv rtl/cal_fsm.sv
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -s cal_iq -o $@ $^

# receiver bench at the typical corner on the extracted core, figures printed
receiver: netlist rtl pex
	signoff sim signoff/orrery.toml receiver --corner tt

# calibration logic's RTL bench and reset test in Icarus, figures printed
logic:
	tclsh benches/logic_rtl.tcl build/logic

# calibration logic through the stock OpenROAD flow, into build/flow (about 4 CPU-minutes)
flow:
	tclsh flow/cal_fsm.tcl build/flow

test: netlist rtl
	tclsh tests/run.tcl build/tests

# every configuration, whole; only SIGNOFF PASS is signed off
signoff: netlist rtl layout
	@status=0; for config in $(filter-out %.limits.toml,$(CONFIGS)); do \
	  signoff run $$config | tee build/signoff-$$(basename $$config .toml).log; \
	  [ $${PIPESTATUS[0]} -eq 0 ] || status=1; \
	done; exit $$status

# crossings of the specification's ranges, outside CI; results go into doc/crossings.rst
crossings: netlist rtl layout
	signoff run sweeps/crossings.toml | tee build/crossings.log

# Zero-IF gain at tt over the band, the LO following each channel, outside CI: a table in
# build/band.txt and the plot doc/gain_band.png. The plot is drawn even when a channel misses.
band: netlist pex
	@mkdir -p build
	signoff run -j 4 sweeps/band.toml | tee build/band.log
	tclsh scripts/plot_band.tcl build/signoff/band/spec/conversion_gain doc/gain_band.png | tee build/band.txt
	@grep -q '^SIGNOFF PASS' build/band.log || { echo "band: a row missed, see build/band.log"; exit 1; }

# Receiver noise figure estimated from lna_noise, mixer_gain and conversion_gain, outside CI, into
# build/noise.txt: make noise NOISE_CORNERS=tt,ss_cold for more corners
NOISE_CORNERS ?= tt

noise: netlist model pex
	@mkdir -p build
	signoff sim signoff/orrery.toml lna_noise mixer_gain conversion_gain --corner $(NOISE_CORNERS) \
	  --samples 0 -j 3 --out build/noise | tee build/noise.log
	tclsh scripts/noise_estimate.tcl build/noise/spec | tee build/noise.txt

# load of each LO pin at the four corners, outside CI; results go into the datasheet
lo-load: netlist pex
	signoff run sweeps/lo_load.toml | tee build/lo-load.log

# Datasheet plots from one run's records: make plots RUN=build/signoff/orrery/spec
# (a single-bench run keeps its records in build/signoff/orrery.sim.BENCH/spec)
RUN ?= build/signoff/orrery/spec
S11_RECORD ?= $(RUN)/input_match/tt/input_match.dat
TRACE_RECORD ?= $(RUN)/receiver/tt/receiver.dat

plots: layout build/layout/core_pair.gds
	tclsh scripts/plot_s11.tcl $(S11_RECORD) doc/input_match_s11.png
	tclsh scripts/plot_calibration.tcl $(TRACE_RECORD) doc/calibration_trace.png
	$(PYTHON_EXE) scripts/layout_png.py build/layout/core.gds doc/core_layout.png
	$(PYTHON_EXE) scripts/layout_png.py build/layout/core_pair.gds doc/core_pair_layout.png 1200

# Drawn core's area from its GDS, and the undrawn blocks estimated from their device sizes
CORE_AREA = $(PYTHON_EXE) -c "import klayout.db as db; layout = db.Layout(); \
  layout.read('build/layout/core.gds'); box = layout.top_cell().dbbox(); print(box.width() * box.height())"

# The coils are on-chip spirals outside the drawn core, estimated from the inductances in orrery_rx
COILS = $(shell sed -n 's/^x\(l[gsd]\) .* coil l=\([0-9.]*\)n.*/\1=\2e-9/p' spice/orrery_rx.spice)

area: netlist layout
	tclsh scripts/area_estimate.tcl core "$$($(CORE_AREA))" "lna comparator bias" \
	  build/sch/core.spice build/sch/lna.spice build/sch/comparator.spice build/sch/bias.spice
	tclsh scripts/coil_area.tcl $(COILS)

clean:
	rm -rf build

.PHONY: pex-compare antenna pair

# Merged against unmerged extraction of the core: one bench at the four corners, each figure of
# the merged netlist (build/pex/core.spice) beside Magic's own (build/extracted/core.spice). The
# unmerged run reuses the deck that signoff composed for the merged one, with the core swapped.
PEX_BENCH ?= mixer_gain
PEX_CORNERS ?= tt ss_cold ss_hot ff_cold
PEX_OUT := build/pex-compare

pex-compare: netlist rtl layout
	@rm -rf $(PEX_OUT) && mkdir -p $(PEX_OUT)
	@set -eo pipefail; for corner in $(PEX_CORNERS); do \
	  signoff sim signoff/orrery.toml $(PEX_BENCH) --corner $$corner -j 1 --out $(PEX_OUT)/merged >/dev/null || true; \
	  merged=$(PEX_OUT)/merged/spec/$(PEX_BENCH)/$$corner; unmerged=$(PEX_OUT)/unmerged/$$corner; \
	  mkdir -p $$unmerged; cp $$merged/run.sp $(PEX_OUT)/merged/spice/.spiceinit $$unmerged/; \
	  awk 'FNR == NR { core = core $$0 "\n"; next } /^\.subckt core / { skip = 1; printf "%s", core } \
	    !skip { print } /^\.ends/ { skip = 0 }' build/extracted/core.spice $$merged/cells.spice > $$unmerged/cells.spice; \
	  grep -q '^\* core, extracted by Magic' $$unmerged/cells.spice || { echo "no unmerged core in $$unmerged"; exit 1; }; \
	  (cd $$unmerged && ngspice -b run.sp > run.log 2>&1) || { echo "unmerged run failed, see $$unmerged/run.log"; exit 1; }; \
	  grep -E '^[a-z_0-9]+ = [-+0-9.e]+$$' $$merged/run.log | sort -k1,1 > $(PEX_OUT)/merged_$$corner.txt; \
	  grep -E '^[a-z_0-9]+ = [-+0-9.e]+$$' $$unmerged/run.log | sort -k1,1 > $(PEX_OUT)/unmerged_$$corner.txt; \
	  test -s $(PEX_OUT)/merged_$$corner.txt && test -s $(PEX_OUT)/unmerged_$$corner.txt; \
	  echo "$(PEX_BENCH) at $$corner: figure, merged, unmerged, merged less unmerged"; \
	  join $(PEX_OUT)/merged_$$corner.txt $(PEX_OUT)/unmerged_$$corner.txt | \
	    awk '{ printf "  %-32s %12.6g %12.6g %12.4g\n", $$1, $$3, $$5, $$3 - $$5 }'; \
	done | tee $(PEX_OUT)/table.txt

# Magic's antenna check on the drawn core, once, into build/antenna/core.log
antenna: layout
	@rm -rf build/antenna && mkdir -p build/antenna && cp build/layout/*.mag build/antenna/
	cd build/antenna && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/antenna.tcl </dev/null >core.log 2>&1
	@grep -q 'antennacheck finished' build/antenna/core.log || { echo "antenna check did not finish, see build/antenna/core.log"; exit 1; }
	@echo "antenna violations: $$(grep -c 'Antenna violation' build/antenna/core.log)"

# Core I beside a mirrored core Q with the four LO lines at the top edge, in build/pair: Magic's
# DRC on a flat copy, netgen LVS against two core instances, and the LO lines' capacitance
build/layout/core_pair.gds: build/layout/core.gds

pair: build/layout/core_pair.gds build/sch/core.spice
	@rm -rf build/pair && mkdir -p build/pair/drc && cp build/layout/*.mag build/pair/
	cd build/pair/drc && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/core_pair_drc.tcl </dev/null >drc.log 2>&1
	@grep -q '^core_pair DRC: 0$$' build/pair/drc/drc.log || { echo "core_pair DRC failed, see build/pair/drc/drc.log"; exit 1; }
	cd build/pair && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/core_pair_extract.tcl </dev/null >extract.log 2>&1
	@test -s build/pair/core_pair_lvs.spice && test -s build/pair/core_pair_c.spice || { echo "no pair extraction, see build/pair/extract.log"; exit 1; }
	tclsh scripts/core_pair_netlist.tcl build/sch/core.spice build/pair/core_pair_sch.spice
	cd build/pair && netgen -batch lvs "core_pair_lvs.spice core_pair" "core_pair_sch.spice core_pair" \
	  $(PDK_ROOT)/sky130A/libs.tech/netgen/sky130A_setup.tcl lvs.out >netgen.log 2>&1
	@grep -q '^Final result: Circuits match uniquely' build/pair/lvs.out || { echo "core_pair LVS failed, see build/pair/lvs.out"; exit 1; }
	@echo "core_pair: DRC clean, LVS matches two core instances"
	tclsh scripts/lo_coupling.tcl build/pair/core_pair_c.spice | tee build/pair/lo_coupling.txt
