PYTHON := .venv/bin/python
CORNER ?= typical
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all venv gmid sim test signoff findings headroom clean

all: test

venv: $(PYTHON)

$(PYTHON):
	python3 -m venv .venv
	$(PYTHON) -m pip install --quiet numpy scipy matplotlib pytest

# gm/ID tables, committed as generated files
gmid: $(PYTHON)
	$(PYTHON) gmid/generate.py

# whole-mixer transient: gain, compression and power
sim: $(PYTHON)
	$(PYTHON) benches/mixer_tran.py --corner $(CORNER)

test: $(PYTHON)
	$(PYTHON) -m pytest -q

signoff: $(PYTHON)
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

LEAVES := $(addprefix circuit/,coupler.sp transconductor.sp switch_quad.sp bleeder.sp load_buffer.sp reference.sp)

# runs recorded in doc/design_review.rst
findings: $(PYTHON)
	$(PYTHON) benches/bias_step.py
	$(PYTHON) tools/sim.py benches/rf_gate_ac.sp --corner $(CORNER) --cells $(LEAVES)
	$(PYTHON) tools/sim.py benches/mixer_levels.sp --corner slow_cold --param rf_dbm=-18 --cells $(LEAVES)
	$(PYTHON) tools/sim.py benches/core_tran.sp --corner $(CORNER) --cells $(LEAVES)

headroom: $(PYTHON)
	$(PYTHON) tools/sim.py benches/headroom_op.sp --corner slow_cold

clean:
	rm -rf build
