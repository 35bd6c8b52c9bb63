# snesense: the index of what can be run. `make help` lists the targets.
# Tools the project needs on PATH: ngspice (45), signoff (the project's sign-off), python3 (3.11),
# iverilog and vvp (13), and OpenROAD-flow-scripts in $FLOW_HOME for the flow bench.
# Python packages (requirements.txt) go into .venv, which the Python targets make first.

SHELL  := bash
.SHELLFLAGS := -eo pipefail -c
VENV   := .venv
PY     := $(VENV)/bin/python
export PATH := $(abspath $(VENV))/bin:$(PATH)
CONFIG := signoff/snesense.toml
BENCH  ?= channel
CORNER ?= tt
RUNDIR := build/signoff/snesense.sim.channel/spec/channel
CROSS  := crossings/snesense_crossings.toml
CROSSINGS := ss_cold_hv,ff_hot_lv,ss_cold_bcs,ss_hot_bcs,ff_cold_wcs,ff_hot_wcs
CROSS_BENCHES := loop buffer startup phases ota regloop switches switches_phi2 vcmi

.PHONY: help setup run test pytest rules signoff sim gmid layout flow record datasheet crossings corners clean

help:            ## this list
	@grep -E '^[a-z-]+:.*## ' $(MAKEFILE_LIST) | sed 's/:.*## /\t/' | expand -t 17

$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

setup: $(VENV)/.done  ## make .venv with the Python packages the project imports

run: setup       ## the main job: the channel at tt on its default staircase; figures and build/channel_tt.png
	signoff sim $(CONFIG) channel --corner tt
	$(PY) measure/channel.py $(RUNDIR)/tt_vincm_0.6/channel.dat --png build/channel_tt.png
	@echo "wrote build/channel_tt.png"

test: pytest rules signoff  ## all tests: the Python tests, the layout-rule script on the core, then signoff run on each configuration

pytest: setup    ## the Python tests (measurement, model, layout-rule, flow, sequencer-bench and datasheet scripts)
	$(PY) -m pytest -q tests

rules: layout    ## LU.b and wide-metal spacing of the drawn core (layout/rules.py)
	$(PY) layout/rules.py build/gds/snesense_core.gds --cell snesense_core

signoff: layout  ## signoff run on every configuration in signoff/ (its last line is the verdict)
	@set -e; for c in signoff/*.toml; do case $$c in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$c -v"; signoff run $$c -v; done

sim: setup      ## one bench at one corner while designing: make sim BENCH=loop CORNER=tt
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

gmid: setup      ## gm/ID tables of sg13_lv_nmos/pmos at the five corners (build/gmid) and doc/gmid_*.png
	$(PY) sizing/gmid.py --plots

layout: setup    ## build/gds/snesense_core.gds from layout/core.py, and doc/layout_core.png
	$(PY) layout/core.py --png

flow: setup      ## the sequencer through the stock OpenROAD flow and its sign-off STA (build/flow), doc/sequencer_layout.png
	bash flow/run.sh
	$${PYTHON_EXE:-python3} flow/layout_png.py

record: setup    ## a 10^5-sample telemetry record through the model at tt: build/record, doc/record.png (not in CI)
	@mkdir -p build/record
	signoff sim $(CONFIG) model --corner tt --out build/record/sim | tee build/record/sim.log
	$(PY) model/record.py build/record/sim/spec/model/tt/model.json --png doc/record.png | tee build/record/record.log

datasheet: setup ## doc/datasheet.md and its curves from the reports of the last make test: make datasheet LABEL="the run"
	$(PY) doc/datasheet.py --label "$(LABEL)"

crossings: layout ## the short benches and the channel at the crossings CI leaves out; writes doc/crossings.md (not in CI)
	@mkdir -p build/crossings
# signoff sim exits non-zero on a missed row (s1_stress is pending) as on a run without a value:
# every bench runs, and crossings/table.py marks each miss and stops on a missing value
	@for b in $(CROSS_BENCHES); do \
	  signoff sim $(CROSS) $$b --corner $(CROSSINGS) -j 4 --out build/crossings/$$b | tee build/crossings/$$b.log \
	  || echo "crossings: $$b: signoff sim exited non-zero; crossings/table.py judges its values"; done
	signoff sim $(CROSS) headroom --schematic --corner tt,ss_cold,ss_hot,ff_cold,ff_hot,$(CROSSINGS) -j 4 \
	  --out build/crossings/headroom | tee build/crossings/headroom.log \
	  || echo "crossings: headroom: signoff sim exited non-zero; crossings/table.py judges its values"
	signoff sim $(CROSS) channel --corner $(CROSSINGS) --at vincm=0.6 -j 6 --out build/crossings/channel \
	  | tee build/crossings/channel.log \
	  || echo "crossings: channel: signoff sim exited non-zero; crossings/table.py judges its values"
	$(PY) crossings/table.py

corners: layout  ## the project rows that CI runs at fewer corners, at all five; writes doc/corners.md (not in CI)
	@mkdir -p build/corners
# the two step benches side by side, four cores each
	@s=0; for b in steps_cm steps_vdd; do \
	  signoff sim $(CONFIG) $$b --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 4 --out build/corners/$$b \
	    > build/corners/$$b.log 2>&1 & done; \
	  for j in 1 2; do wait -n || s=1; done; cat build/corners/steps_cm.log build/corners/steps_vdd.log; exit $$s
	$(PY) doc/corners.py

clean:           ## remove build/
	rm -rf build
