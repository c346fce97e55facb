# Croft-Hold: make sim | sweep-k CORNER=<tt|ss|ff> | corners | mc | test
# Runs outside signoff need the kit's environment; signoff sets up its own.
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

CONFIG := signoff/croft_hold.toml
CORNER ?= tt
corner_name = $(if $(filter ss,$(1)),ss_cold,$(if $(filter ff,$(1)),ff_hot,$(if $(filter tt,$(1)),tt,$(error CORNER must be tt, ss or ff))))
SWEEP_DIR = build/signoff/croft_hold.sim.sweepk/spec/sweepk/$(call corner_name,$(CORNER))

.PHONY: sim sweep-k corners mc test pytest

# the whole circuit at typical: one transient, its hold figures
sim:
	signoff sim $(CONFIG) hold --corner tt

# trim-code search for one process corner; writes design/trim_codes.spice (generated)
# (a search that finds no code exits non-zero; a code that passes the margin at 27 C only is then recorded
# as provisional, and the record step fails where there is none)
sweep-k:
	-signoff sim $(CONFIG) sweepk --corner $(call corner_name,$(CORNER))
	python3 scripts/sweep_k.py --record $(SWEEP_DIR)/sweep_k.json --write design/trim_codes.spice

# every row at every corner: the sign-off run
corners:
	signoff run $(CONFIG)

# the mismatch row: 30 fixed seeds at typical
mc:
	signoff sim $(CONFIG) offset --corner tt --samples 30

pytest:
	python3 -m pytest -q tests

# what CI runs
test: pytest
	signoff run $(CONFIG)

# the drawn core (pfa_stage): the GDS under build/, then DRC, LVS, extraction and the extracted hold bench
PYTHON_EXE ?= python3
.PHONY: layout pex
layout:
	$(PYTHON_EXE) layout/pfa_stage.py build/gds/pfa_stage.gds

pex: layout
	signoff run signoff/pfa_core.toml
