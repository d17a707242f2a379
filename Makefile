# bolsterclamp: tables, benches, plots and the sign-off run
PYTHON ?= python3
CONFIG := signoff/bolsterclamp.toml
CORNER ?= tt

.PHONY: all setup tables zap sim plots doc-plots plot-corners layout crossings sweep-hbm sweep-ramp mm cdm test pytest signoff core pad stack port macro pad-sizing extracted spread clean

all: test

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

tables:
	$(PYTHON) tables/make_tables.py --out tables

# the main job: 2 kV zap at the typical corner, with its plot in build/
zap: extracted
	signoff sim $(CONFIG) hbm2k --corner tt --samples 0
	$(PYTHON) -m bolsterclamp.plots hbm build/signoff/bolsterclamp.sim.hbm2k/spec/hbm2k/tt build/hbm2k_tt.png

# one bench at one corner while designing: make sim BENCH=kick CORNER=ss_cold
sim: extracted
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples 0

plots: zap
	signoff sim $(CONFIG) ontime --corner tt --samples 0
	$(PYTHON) -m bolsterclamp.plots ontime build/signoff/bolsterclamp.sim.ontime/spec/ontime/tt build/ontime_tt.png

# the datasheet's plots, committed in doc/: both runs at tt on the extracted blocks, and the layouts
doc-plots: extracted
	signoff sim $(CONFIG) hbm2k ontime --corner tt --samples 0 --out build/signoff/doc-plots
	$(PYTHON) -m bolsterclamp.plots hbm build/signoff/doc-plots/spec/hbm2k/tt doc/hbm2k_tt.png
	$(PYTHON) -m bolsterclamp.plots ontime build/signoff/doc-plots/spec/ontime/tt doc/ontime_tt.png
	$(PYTHON) layout/trigger_core.py build/layout/trigger_core.gds doc/trigger_core_layout.png
	$(PYTHON) layout/pad_diodes.py build/layout/pad_diodes.gds doc/pad_diodes_layout.png
	$(PYTHON) layout/bolsterclamp.py build/layout/bolsterclamp.gds doc/bolsterclamp_layout.png

# on-time over corners from the last whole sign-off run (make signoff)
plot-corners:
	$(PYTHON) -m bolsterclamp.plots corners build/signoff/bolsterclamp/spec doc/ontime_corners.png

layout:
	$(PYTHON) layout/trigger_core.py build/layout/trigger_core.gds
	$(PYTHON) layout/pad_diodes.py build/layout/pad_diodes.gds
	$(PYTHON) layout/clamp_stack.py build/layout/clamp_stack.gds
	$(PYTHON) layout/test_port.py build/layout/test_port.gds
	$(PYTHON) layout/bolsterclamp.py build/layout/bolsterclamp.gds

# the pad pair's and the clamp array's extractions with their stripes and fingers merged into the
# schematic's devices, which the whole-clamp configuration simulates
extracted: layout
	signoff extract signoff/pad_diodes.toml pad_diodes
	$(PYTHON) -m bolsterclamp.merge build/extracted/pad_diodes.spice spice/pad_diodes.spice build/extracted/pad_diodes_merged.spice
	signoff extract signoff/clamp_stack.toml clamp_stack
	$(PYTHON) -m bolsterclamp.merge build/extracted/clamp_stack.spice spice/clamp_stack.spice build/extracted/clamp_stack_merged.spice

# the shortest bench of each block at the corner crossings outside sign-off, written to doc/crossings.md
crossings: extracted
	$(PYTHON) -m bolsterclamp.crossings

sweep-hbm: extracted
	$(PYTHON) -m bolsterclamp.sweep hbm

sweep-ramp: extracted
	$(PYTHON) -m bolsterclamp.sweep ramp

# machine model at 100 and 200 V over the corners, tabled in build/mm.md. signoff runs a bench that no
# row names at one supply a call, so each corner gets its own call.
MM_CORNERS := tt ss_cold ss_hot ff_hot ff_cold

mm: extracted
	rm -rf build/signoff/mm
	for corner in $(MM_CORNERS); do \
		signoff sim $(CONFIG) mm --corner $$corner --samples 0 --at vzap=100,200 -j 2 --out build/signoff/mm/$$corner || exit 1; \
	done
	{ echo "| Corner | Zap (V) | Peak rail (V) | Lowest rail (V) | Peak current (A) | Max stress (V) | Worst device |"; \
	  echo "|---|---|---|---|---|---|---|"; \
	  for corner in $(MM_CORNERS); do for volts in 100 200; do \
		awk -v corner=$$corner -v volts=$$volts '$$2 == "=" { value[$$1] = $$3 } /^worst stress:/ { worst = $$3 " " $$4 } \
			END { printf "| %s | %s | %.3f | %.3f | %.3f | %.3f | %s |\n", corner, volts, value["peak_rail_v"], \
			value["low_rail_v"], value["peak_current_a"], value["max_stress_v"], worst }' \
			build/signoff/mm/$$corner/spec/mm/$${corner}_vzap_$$volts.0/post.log || exit 1; \
	  done; done; } > build/mm.md
	cat build/mm.md

# CDM study at every corner on the extracted blocks, tabled in build/signoff/cdm/table.md, worst run in doc/cdm_worst.png
cdm: extracted
	$(PYTHON) -m bolsterclamp.cdm

pytest:
	$(PYTHON) -m pytest -q tests

# the drawn trigger core alone: DRC, LVS and its on-time row, extracted
core: layout
	signoff run signoff/trigger_core.toml -v

# the pad diode pair on paper: the kit's two cards and the spreading estimate at every corner
pad-sizing:
	$(PYTHON) -m bolsterclamp.pad_sizing

# the pad diode pair alone: DRC, LVS and the capacitance at PAD, extracted
pad: layout
	signoff run signoff/pad_diodes.toml -v

# the test port alone: DRC, LVS and the kick's injection width at every corner, extracted
port: layout
	signoff run signoff/test_port.toml -v

# the drawn clamp stack alone: DRC, LVS and the stack voltage at 1.33 A, extracted
stack: layout
	signoff run signoff/clamp_stack.toml -v

# the whole drawn macro: DRC, LVS, its LEF and the 2 kV zap on its flat extraction
macro: layout
	signoff run signoff/bolsterclamp_macro.toml -v

# the whole clamp, every block extracted
signoff: extracted
	signoff run $(CONFIG) -v

# spread of the ladder split and the detector margin over the mismatch seeds of the last whole run
spread:
	$(PYTHON) -m bolsterclamp.spread build/signoff/bolsterclamp/spec

test: pytest core pad stack port macro signoff spread

clean:
	rm -rf build
