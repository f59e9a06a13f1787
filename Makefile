# misfire-guard: make check (tests, layout and sign-off), make results (its tables and plot),
# make crossings, make model and make firing-slope (outside CI)

PYTHON := .venv/bin/python
export PATH := $(CURDIR)/.venv/bin:$(PATH)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CLAMP_BENCHES := hbm pulse release ramp noise standby
CROSSING_BENCHES := detect pulse release hbm powered_zap
FIRING_SIM := signoff sim benches/firing_slope.toml firing_slope --samples 0$(if $(SCHEMATIC), --schematic)

.PHONY: results datasheet-plots check test signoff layout layout-plot crossings model tables \
	noise-pattern bench-times rc-core firing-slope clean

# README and datasheet tables and plots, all from the last whole signoff runs (after make signoff)
results: .venv/ready layout datasheet-plots
	$(PYTHON) doc/results.py
	$(PYTHON) doc/datasheet.py

# the datasheet's PNG plots from the last whole run of misfire_guard (after make signoff)
datasheet-plots: .venv/ready
	$(PYTHON) doc/datasheet_plots.py

check: test signoff

test: .venv/ready
	$(PYTHON) -m pytest

# the trigger core's GDS, written to build/gds/
layout: .venv/ready
	$(PYTHON) layout/trigger.py

# doc/trigger_layout.png from the GDS
layout-plot: layout
	$(PYTHON) layout/plot.py build/gds/trigger.gds doc/trigger_layout.png

# every configuration, whole; the last line of each is its verdict
signoff: .venv/ready layout
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/"; exit 1; }
	for config in $(CONFIGS); do \
		/usr/bin/time -f "signoff run $$config took %e s" signoff run $$config || exit 1; \
	done

# One signoff sim a crossing, so that each table.md judges one corner. A crossing that
# misses a row or fails a run does not stop the others, and the table is written first.
crossings: .venv/ready layout
	rm -rf build/crossings
	mkdir -p build/crossings
	for corner in $$($(PYTHON) doc/crossings.py --corners); do \
		signoff sim crossings/crossings.toml $(CROSSING_BENCHES) --corner $$corner --samples 0 -j 4 \
			--out build/crossings/$$corner > build/crossings/$$corner.log 2>&1; \
		echo $$? > build/crossings/$$corner.exit; \
		echo "$$corner: exit $$(cat build/crossings/$$corner.exit), $$(tail -n 1 build/crossings/$$corner.log)"; \
	done
	$(PYTHON) doc/crossings.py

# Firing slope on linear ramps and the clamp's current on 20 ns power-ups, at the five corners and
# the cold, fast-RC crossing, written to doc/firing_slope.rst (outside CI). SCHEMATIC=1 runs the
# schematic core. A run that fails does not stop the other, and the table is written first.
firing-slope: .venv/ready layout
	rm -rf build/firing-slope
	mkdir -p build/firing-slope
	echo "$(FIRING_SIM) --corner tt,ss_cold,ss_hot,ff_hot,ff_hot_lowrc -j 3 --out build/firing-slope/corners" \
		> build/firing-slope/corners.command
	echo "$(FIRING_SIM) --corner ss_hot --at temp=-40 --out build/firing-slope/crossing" \
		> build/firing-slope/crossing.command
	for run in corners crossing; do \
		$$(cat build/firing-slope/$$run.command) > build/firing-slope/$$run.log 2>&1; \
		echo $$? > build/firing-slope/$$run.exit; \
		echo "$$run: exit $$(cat build/firing-slope/$$run.exit), $$(tail -n 1 build/firing-slope/$$run.log)"; \
	done
	$(PYTHON) doc/firing_slope_table.py

# Model against transistors at three corners and four pulse sources with 10 pF, and the 2 kV
# zap at tt, plotted into doc/model_ontime.png and doc/model_hbm.png (outside CI)
model: .venv/ready layout
	rm -rf build/model
	signoff sim signoff/misfire_guard.toml model --corner tt,ss_cold,ff_hot --at cdomain=10p \
		--at vpulse=2.5,3.5,5,8 -j 3 --out build/model/pulse
	signoff sim signoff/misfire_guard.toml hbm --corner tt --at vzap=2000 --out build/model/hbm
	$(PYTHON) model/plot.py build/model

# The trigger core extracted with wire and contact resistance (a copy of the clamp's configuration
# with parasitics "rc" on the core): its gate path resistance, then 2 and 4 kV HBM at tt on that
# netlist and on the usual capacitance-only one (outside CI)
rc-core: .venv/ready layout
	rm -rf build/rc-core
	mkdir -p build/rc-core
	awk '{ print } /^name = "trigger"$$/ && !done { print "parasitics = \"rc\""; done = 1 }' \
		signoff/misfire_guard.toml > build/rc-core/misfire_guard.toml
	grep -q '^parasitics = "rc"' build/rc-core/misfire_guard.toml
	signoff extract build/rc-core/misfire_guard.toml trigger
	cp build/extracted/trigger.spice build/rc-core/trigger_rc.spice
	signoff extract signoff/trigger.toml trigger
	$(PYTHON) layout/path_resistance.py build/rc-core/trigger_rc.spice | tee build/rc-core/path_resistance.txt
	signoff sim build/rc-core/misfire_guard.toml hbm --corner tt --at cdomain=10p --at vzap=2000,4000 -j 2 \
		--out build/rc-core/rc
	signoff sim signoff/misfire_guard.toml hbm --corner tt --at cdomain=10p --at vzap=2000,4000 -j 2 \
		--out build/rc-core/c

tables: .venv/ready
	$(PYTHON) tables/make_tables.py

noise-pattern: .venv/ready
	$(PYTHON) benches/make_noise.py

.venv/ready: requirements.txt
	python3 -m venv .venv
	.venv/bin/pip install --quiet -r requirements.txt
	touch $@

clean:
	rm -rf build

# run time of one ngspice run of each whole-clamp bench at tt and of release at ss_cold (after make signoff)
bench-times:
	bash doc/bench_times.sh build/signoff/misfire_guard/spec/hbm/tt_vzap_2000/run.sp \
		build/signoff/misfire_guard/spec/powered_zap/tt_vzap_2000/run.sp \
		$(foreach bench,$(filter-out hbm,$(CLAMP_BENCHES)),build/signoff/misfire_guard/spec/$(bench)/tt/run.sp) \
		build/signoff/misfire_guard/spec/release/ss_cold/run.sp
