# bolsterclamp: tables, benches, plots and the sign-off run
PYTHON ?= python3
CONFIG := signoff/bolsterclamp.toml
CORNER ?= tt

.PHONY: all setup tables zap sim plots doc-plots plot-corners layout crossings sweep-hbm sweep-ramp test pytest signoff core spread clean

all: test

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

tables:
	$(PYTHON) tables/make_tables.py --out tables

# the main job: 2 kV zap at the typical corner, with its plot in build/
zap: layout
	signoff sim $(CONFIG) hbm2k --corner tt --samples 0
	$(PYTHON) -m bolsterclamp.plots hbm build/signoff/bolsterclamp.sim.hbm2k/spec/hbm2k/tt build/hbm2k_tt.png

# one bench at one corner while designing: make sim BENCH=kick CORNER=ss_cold
sim: layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples 0

plots: zap
	signoff sim $(CONFIG) ontime --corner tt --samples 0
	$(PYTHON) -m bolsterclamp.plots ontime build/signoff/bolsterclamp.sim.ontime/spec/ontime/tt build/ontime_tt.png

# the datasheet's plots, committed in doc/: both runs at tt on the extracted core
doc-plots: layout
	signoff sim $(CONFIG) hbm2k ontime --corner tt --samples 0 --out build/signoff/doc-plots
	$(PYTHON) -m bolsterclamp.plots hbm build/signoff/doc-plots/spec/hbm2k/tt doc/hbm2k_tt.png
	$(PYTHON) -m bolsterclamp.plots ontime build/signoff/doc-plots/spec/ontime/tt doc/ontime_tt.png
	$(PYTHON) layout/trigger_core.py build/layout/trigger_core.gds doc/trigger_core_layout.png

# on-time over corners from the last whole sign-off run (make signoff)
plot-corners:
	$(PYTHON) -m bolsterclamp.plots corners build/signoff/bolsterclamp/spec doc/ontime_corners.png

layout:
	$(PYTHON) layout/trigger_core.py build/layout/trigger_core.gds

# the shortest bench of each block at the corner crossings outside sign-off, written to doc/crossings.md
crossings: layout
	$(PYTHON) -m bolsterclamp.crossings

sweep-hbm: layout
	$(PYTHON) -m bolsterclamp.sweep hbm

sweep-ramp: layout
	$(PYTHON) -m bolsterclamp.sweep ramp

pytest:
	$(PYTHON) -m pytest -q tests

# the drawn trigger core alone: DRC, LVS and its on-time row, extracted
core: layout
	signoff run signoff/trigger_core.toml -v

# the whole clamp, with the extracted core
signoff: layout
	signoff run $(CONFIG) -v

# spread of the ladder split and the detector margin over the mismatch seeds of the last whole run
spread:
	$(PYTHON) -m bolsterclamp.spread build/signoff/bolsterclamp/spec

test: pytest core signoff spread

clean:
	rm -rf build
