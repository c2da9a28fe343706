PYTHON := .venv/bin/python
CORNER ?= typical
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all venv gmid sim test signoff findings headroom layout layout-plot metal-currents crossings model-sweeps model-grid two-tone block-diagram clean wakeup-gain
.PHONY: sweeps sweep-core sweep-lo sweep-rf sweep-supply sweep-plots iip2

all: test

venv: $(PYTHON)

$(PYTHON):
	python3 -m venv .venv
	$(PYTHON) -m pip install --quiet numpy scipy matplotlib pytest gdstk

# gm/ID tables, committed as generated files
gmid: $(PYTHON)
	$(PYTHON) gmid/generate.py

# whole-mixer transient: gain, compression and power
sim: $(PYTHON)
	$(PYTHON) benches/mixer_tran.py --corner $(CORNER)

test: $(PYTHON)
	$(PYTHON) -m pytest -q

# conversion gain of each IF period after en rises, outside CI, on the schematic;
# about 45 minutes of one ngspice session at 6 us (WAKEUP_STOP_US=0.3 for a short check)
WAKEUP_STOP_US ?= 6
wakeup-gain: $(PYTHON)
	$(PYTHON) benches/wakeup_gain.py --corner $(CORNER) --stop-us $(WAKEUP_STOP_US)

signoff: $(PYTHON)
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

LEAVES := $(addprefix circuit/,coupler.sp transconductor.sp switch_quad.sp bleeder.sp load_buffer.sp reference.sp)

# runs recorded in doc/design_review.rst and doc/switch_noise.rst
findings: $(PYTHON)
	$(PYTHON) benches/bias_step.py --corner $(CORNER)
	$(PYTHON) tools/switch_terms.py --revision 6b2cccf --workers 4
	$(PYTHON) tools/switch_terms.py baseline common_minus_100f --revision dbbd752 --workers 4
	for corner in typical slow_cold fast_hot; do $(PYTHON) tools/sim.py benches/mixer_op.sp --corner $$corner --cells $(LEAVES) --folder build/sim/mixer_op-$$corner || exit 1; done
	$(PYTHON) tools/sim.py benches/rf_gate_ac.sp --corner $(CORNER) --cells $(LEAVES)
	for corner in typical slow_cold; do $(PYTHON) tools/sim.py benches/mixer_levels.sp --corner $$corner --param rf_dbm=-18 --cells $(LEAVES) --folder build/sim/mixer_levels-$$corner || exit 1; done
	$(PYTHON) tools/sim.py benches/mixer_levels.sp --corner fast_hot --vdd 1.08 --temp 105 --param rf_dbm=-18 --cells $(LEAVES) --folder build/sim/mixer_levels-fast_hot-1.08V-105C
	$(PYTHON) tools/sim.py benches/core_tran.sp --corner $(CORNER) --cells $(LEAVES)

headroom: $(PYTHON)
	$(PYTHON) tools/sim.py benches/headroom_op.sp --corner slow_cold

# drawn blocks in build/gds, then the whole mixer and its LEF abstract (build/lef)
layout: $(PYTHON)
	$(PYTHON) layout/core.py
	$(PYTHON) layout/load_buffer.py
	$(PYTHON) layout/reference.py
	$(PYTHON) layout/mixer.py
	$(PYTHON) layout/lef.py

# each drawn DC path against the kit's current limits over the three corners; the table in
# doc/mixer_layout.rst is a generated section, and the target fails while a path is over
metal-currents: layout
	$(PYTHON) tools/metal_currents.py --simulate --doc doc/mixer_layout.rst

# doc/core_layout.png and doc/mixer_layout.png, committed as generated files
layout-plot: layout
	$(PYTHON) tools/plot_layout.py build/gds/core.gds doc/core_layout.png
	$(PYTHON) tools/plot_layout.py build/gds/allquiet_mixer.gds doc/mixer_layout.png --title "Whole mixer" --width 640

# CROSSINGS
# Each block's shortest bench once at the crossings of the supply and temperature ranges,
# outside signoff, on the schematic. A crossing is its corner (models), supply, temperature
# and passive corner. Every recipe line runs one ngspice session at a time, so
# `make -k -j3 crossings` keeps to three. doc/crossings.rst records the figures. The lock's
# corners run beside them, from the same tree, for comparison.
CROSSING_typical := typical 1.20 27 typ
CROSSING_slow_cold := slow_cold 1.08 -40 wcs
CROSSING_fast_hot := fast_hot 1.32 105 bcs
CROSSING_x1 := slow_cold 1.32 -40 wcs
CROSSING_x2 := fast_hot 1.08 105 bcs
CROSSING_x3 := fast_hot 1.32 105 wcs
CROSSING_x4 := slow_cold 1.08 -40 bcs
CROSSING_x5 := fast_hot 1.08 -40 typ
CROSSING_x6 := slow_cold 1.08 105 wcs
CROSSINGS := typical slow_cold fast_hot x1 x2 x3 x4 x5 x6
crossing = $(word $(2),$(CROSSING_$(1)))
crossing_args = --corner $(call crossing,$(1),1) --vdd $(call crossing,$(1),2) --temp $(call crossing,$(1),3) --res $(call crossing,$(1),4) --cap $(call crossing,$(1),4) --hbt $(call crossing,$(1),4)
crossing_runs = $(foreach x,$(CROSSINGS),crossing-$(x)-$(1))

crossings: $(foreach bench,mixer_tran bias_step startup_1us startup_100us load_buffer mixer_levels,$(call crossing_runs,$(bench)))

$(call crossing_runs,mixer_tran): crossing-%-mixer_tran: $(PYTHON)
	mkdir -p build/crossings/$*
	$(PYTHON) benches/mixer_tran.py $(call crossing_args,$*) --folder build/crossings/$*/mixer_tran > build/crossings/$*/mixer_tran.txt 2>&1

$(call crossing_runs,bias_step): crossing-%-bias_step: $(PYTHON)
	mkdir -p build/crossings/$*
	$(PYTHON) benches/bias_step.py $(call crossing_args,$*) --jobs 1 --folder build/crossings/$*/bias_step > build/crossings/$*/bias_step.txt 2>&1

$(call crossing_runs,startup_1us): crossing-%-startup_1us: $(PYTHON)
	mkdir -p build/crossings/$*
	$(PYTHON) tools/sim.py benches/startup.sp $(call crossing_args,$*) --param ramp_us=1 --cells $(LEAVES) --folder build/crossings/$*/startup_1us > build/crossings/$*/startup_1us.log 2>&1
	$(PYTHON) benches/startup.py build/crossings/$*/startup_1us $(call crossing,$*,2) > build/crossings/$*/startup_1us.txt 2>&1

$(call crossing_runs,startup_100us): crossing-%-startup_100us: $(PYTHON)
	mkdir -p build/crossings/$*
	$(PYTHON) tools/sim.py benches/startup.sp $(call crossing_args,$*) --param ramp_us=100 --cells $(LEAVES) --folder build/crossings/$*/startup_100us > build/crossings/$*/startup_100us.log 2>&1
	$(PYTHON) benches/startup.py build/crossings/$*/startup_100us $(call crossing,$*,2) > build/crossings/$*/startup_100us.txt 2>&1

$(call crossing_runs,load_buffer): crossing-%-load_buffer: $(PYTHON)
	mkdir -p build/crossings/$*
	$(PYTHON) tools/sim.py benches/load_buffer_ac.sp $(call crossing_args,$*) --cells circuit/load_buffer.sp --folder build/crossings/$*/load_buffer > build/crossings/$*/load_buffer.txt 2>&1

$(call crossing_runs,mixer_levels): crossing-%-mixer_levels: $(PYTHON)
	mkdir -p build/crossings/$*
	$(PYTHON) tools/sim.py benches/mixer_levels.sp $(call crossing_args,$*) --param rf_dbm=-18 --cells $(LEAVES) --folder build/crossings/$*/mixer_levels > build/crossings/$*/mixer_levels.txt 2>&1

# SWEEPS
# Gain on transistors over LO power, RF power, supply and temperature, outside signoff, with the
# core as drawn and extracted now. Each sweep writes its table under doc/sweeps/ (generated
# files, failed points kept) and exits 1 when a point failed. A sweep runs three ngspice sessions
# at a time, so make sweeps runs them one after another, even under -j.
SWEEP_CORE := build/extracted/core_signoff.spice
SWEEPS := $(PYTHON) tools/sweeps.py

# signoff sim lists the extracted core in the cells of its runs
sweep-core: layout
	signoff sim signoff/allquiet.toml startup --corner typical --out build/sweeps/extract
	$(SWEEPS) core build/sweeps/extract $(SWEEP_CORE)

sweep-lo: sweep-core
	$(SWEEPS) lo --core $(SWEEP_CORE)

sweep-rf: sweep-core
	$(SWEEPS) rf --core $(SWEEP_CORE)

sweep-supply: sweep-core
	$(SWEEPS) supply --core $(SWEEP_CORE)

# doc/plots/gain_*.png from the tables, committed as generated files
sweep-plots: $(PYTHON)
	$(PYTHON) tools/plot_sweeps.py

sweeps: $(PYTHON)
	status=0; \
	for sweep in sweep-lo sweep-rf sweep-supply sweep-plots; do $(MAKE) $$sweep || status=1; done; \
	exit $$status

# MODEL RECORDS
# Model runs on the extracted core, outside CI: gain and NF against LO power, output noise and NF
# against IF (doc/sweeps/model_*.rst), and the phase grid doubled and shifted by half a step.
model-sweeps: sweep-core
	$(PYTHON) tools/model_sweeps.py --core $(SWEEP_CORE)
	$(PYTHON) tools/plot_model.py doc/plots/noise_if.png

# doc/sweeps/iip3.rst: two-tone transients of the transistors, since the model gives no IIP3
two-tone: sweep-core
	$(PYTHON) tools/two_tone.py --core $(SWEEP_CORE)

# doc/sweeps/iip2.rst: two-tone IIP2 of the schematic at typical over 30 mismatch samples, outside CI
IIP2_JOBS ?= 3
iip2: $(PYTHON)
	$(PYTHON) tools/iip2.py --jobs $(IIP2_JOBS)

model-grid: $(PYTHON)
	$(PYTHON) benches/model.py --corner $(CORNER) --folder build/model_grid/base
	$(PYTHON) benches/model.py --corner $(CORNER) --uniform-phases 32 --crossing-phases 17 --phase-shift 0.5 --folder build/model_grid/doubled

# doc/plots/block_diagram.png, committed as a generated file
block-diagram: $(PYTHON)
	$(PYTHON) tools/plot_block_diagram.py doc/plots/block_diagram.png

clean:
	rm -rf build
