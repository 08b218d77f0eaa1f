SHELL := /bin/bash
.SHELLFLAGS := -eo pipefail -c
PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
FLOW_HOME ?= /opt/orfs/flow
export PDK_ROOT FLOW_HOME
CONFIG := signoff/enaquil.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCH ?= convert
CORNER ?= tt
CROSSINGS := fast_hot_low,slow_cold_high,slow_fastrc_cold,slow_fastrc_hot,fast_slowrc_cold,fast_slowrc_hot

.PHONY: test unit signoff sim demo pattern layout extract mismatch crossings dlogh datasheet column clean

test: unit signoff

# the group script's test flattens the extracted core
unit: extract
	$(PYTHON) -m pytest -q tests

# every configuration runs to its verdict, and any failure fails the target
signoff: extract
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

sim: extract
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

demo: extract
	$(PYTHON) -m enaquil.demo

pattern:
	$(PYTHON) -m enaquil.pattern benches/convert_jot.inc

layout:
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/qcore.py

# Magic's netlist of the drawn core, with each transistor's fingers merged into one device. It is taken
# from qcore's own configuration, which simulates Magic's netlist as it is.
extract: layout
	signoff extract signoff/qcore.toml qcore
	$(PYTHON) -m enaquil.fingers build/extracted/qcore.spice build/extracted/qcore.merged.spice

# 200 threshold samples at slow_cold on the extracted core, and one preamp 1 pair alone
mismatch: extract
	signoff sim sweeps/mismatch.toml threshold --corner slow_cold --samples 200 --out build/mismatch/threshold
	signoff sim sweeps/mismatch.toml pair --corner tt --samples 200 --out build/mismatch/pair

# bit density against exposure at the four corners, with the spread of the last make mismatch run
dlogh: extract
	signoff sim $(CONFIG) model --corner tt,slow_cold,slow_hot,fast_hot -j 4 --out build/dlogh/model
	$(PYTHON) -m enaquil.dlogh build/dlogh/model build/mismatch/threshold doc/dlogh.png | tee build/dlogh/dlogh.txt

# the datasheet's plots: D-log-H, the mismatch histogram, threshold against the pins, waveforms, layout
PINS := 0,3.08m,6.16m,9.24m,12.32m
datasheet: dlogh
	@# The sweep takes the threshold off its own row on purpose, so the verdict of this sim is not used.
	@# enaquil.datasheet fails where any run of the sweep printed no threshold.
	signoff sim $(CONFIG) threshold --corner tt,slow_cold,fast_hot --samples 0 --at vthdiff_pin=$(PINS) -j 6 --out build/datasheet/pins || true
	$(PYTHON) -m enaquil.datasheet build/mismatch/threshold build/datasheet/pins build/dlogh/model doc | tee build/datasheet/datasheet.txt
	$(PYTHON) -m enaquil.demo doc/channel_tt.png

# each block's shortest bench at the crossings of the ranges
crossings: extract
	signoff sim sweeps/crossings.toml gain stability startup power threshold --corner $(CROSSINGS) --samples 0 --out build/crossings/channel
	signoff sim sweeps/crossings.toml quantizer --schematic --corner $(CROSSINGS) --out build/crossings/quantizer

# The column's rows at the corners that CI leaves out, 20 jots a channel and the threshold at tt, and
# the jot sources at which the channel meets its reset-level row. These sims run rows off their own
# corners on purpose, so their verdicts are not used; the README records the figures.
COLUMN_CORNERS := tt,slow_cold,slow_hot,fast_hot
column: extract
	ENAQUIL_COLUMN_JOTS=20 signoff sim $(CONFIG) column --corner $(COLUMN_CORNERS) -j 4 --out build/column/convert || true
	signoff sim $(CONFIG) column_threshold --corner tt --out build/column/threshold || true
	signoff sim $(CONFIG) column_group --corner slow_cold,slow_hot,fast_hot -j 3 --out build/column/group || true
	signoff sim $(CONFIG) jot_source --corner $(COLUMN_CORNERS) --at source_rs=10k,15k,20k,30k --at source_c=0.2p,0.5p -j 8 --out build/column/jot_source || true

clean:
	rm -rf build
