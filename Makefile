# Croft-Hold: make sim | sweep-k CORNER=<tt|ss|ff> | corners | mc | layout | pex | gain-crossings | model | sndr | boost | icm | flow | test
# Runs outside signoff need the kit's environment; signoff sets up its own.
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
PYTHON_EXE ?= /opt/eda/bin/python3

CONFIG := signoff/croft_hold.toml
CORE := signoff/pfa_core.toml
CORNER ?= tt
corner_name = $(if $(filter ss,$(1)),ss_cold,$(if $(filter ff,$(1)),ff_hot,$(if $(filter tt,$(1)),tt,$(error CORNER must be tt, ss or ff))))
SWEEP_DIR = build/signoff/croft_hold.sim.sweepk/spec/sweepk/$(call corner_name,$(CORNER))

.PHONY: sim sweep-k corners mc layout rules extract pex model sndr test pytest

# the whole circuit at typical: one transient, its hold figures
sim: extract
	signoff sim $(CONFIG) hold --corner tt

# trim-code search for one process corner; writes design/trim_codes.spice (generated)
# (a search that finds no code exits non-zero; a code that passes the margin at 27 C only is then recorded
# as provisional, and the record step fails where there is none)
sweep-k: extract
	-signoff sim $(CONFIG) sweepk --corner $(call corner_name,$(CORNER)) -D sweepk_mode=
	python3 scripts/sweep_k.py --record $(SWEEP_DIR)/sweep_k.json --write design/trim_codes.spice

# the real-number model at one corner: its parameters from block runs, the model against the transistor
# hold bench (model_agreement)
model: extract
	signoff sim $(CONFIG) model --corner $(call corner_name,$(CORNER))

# the model on a 4096-sample coherent sine near Nyquist, noise included (model_sndr); at tt and ss_cold
# also a noiseless 64-sample transistor record beside the model (tran_sndr)
sndr: extract
	signoff sim $(CONFIG) sndr --corner $(call corner_name,$(CORNER))

# every row at every corner: the sign-off run of the whole circuit
corners: extract
	signoff run $(CONFIG)

# mismatch at typical, 30 fixed seeds: the offset row and the hold bench
mc: extract
	signoff sim $(CONFIG) offset hold --corner tt --samples 30 --out build/mc

# the drawn blocks (pfa_stage, cs_stage, flip_array): their GDS under build/, one script each, and the
# project's own rule script on each. A TMPDIR a block: the kit's PCell library writes and deletes a fixed
# file name in the temporary folder, so two layout runs at once (the planted faults' copies) removed each
# other's file
DRAWN := pfa_stage cs_stage flip_array
.PHONY: $(addprefix layout-,$(DRAWN))
layout: $(addprefix layout-,$(DRAWN))
$(addprefix layout-,$(DRAWN)): layout-%:
	mkdir -p build/tmp/$*
	TMPDIR=$(CURDIR)/build/tmp/$* $(PYTHON_EXE) layout/$*.py build/gds/$*.gds

rules: layout
	for c in $(DRAWN); do TMPDIR=$(CURDIR)/build/tmp/$$c $(PYTHON_EXE) layout/rules.py build/gds/$$c.gds || exit 1; done

# each drawn block's extraction (capacitance only, by its own configuration) with its parallel fingers
# merged: what the models run simulates; then the wiring capacitance of each p/n pair (printed, not judged)
extract: layout
	signoff extract $(CORE) pfa_stage
	signoff extract signoff/cs_core.toml cs_stage
	signoff extract signoff/flip_core.toml flip_array
	for c in $(DRAWN); do \
	  python3 layout/merge_fingers.py build/extracted/$$c.spice build/extracted/$$c.merged.spice || exit 1; \
	  python3 layout/pair_caps.py build/extracted/$$c.spice || exit 1; \
	done

# the drawn blocks' configurations: DRC, LVS, extraction of each block and its one row at every corner
# (pfa_core and flip_core: hold settling; cs_core: the hold loop's phase margin)
CORES := $(CORE) signoff/cs_core.toml signoff/flip_core.toml
pex: extract
	fail=0; for c in $(CORES); do signoff run $$c || fail=1; done; [ $$fail -eq 0 ]

pytest:
	python3 -m pytest -q tests

# the DC gain rows at the crossings of passives against transistors (the trim code is chosen by the
# transistor corner alone): fast passives at the high supply, slow ones at the low supply
CROSS := signoff/gain_crossings.toml
.PHONY: gain-crossings
gain-crossings: extract
	signoff run $(CROSS)

# what CI runs. The drawn blocks' runs and the gain crossings go one after another beside the whole
# circuit's, whose faults check keeps only two simulations going for nine minutes; their log is printed
# when all have ended, and any run's failure fails the target
test: pytest rules extract flow
	( fail=0; for c in $(CORES) $(CROSS); do echo "== signoff run $$c, run beside signoff run $(CONFIG) =="; \
	  signoff run $$c || fail=1; done; exit $$fail ) > build/cores.run.log 2>&1 & cores=$$!; \
	signoff run $(CONFIG); whole=$$?; \
	wait $$cores; drawn=$$?; \
	cat build/cores.run.log; \
	[ $$whole -eq 0 ] && [ $$drawn -eq 0 ]

# corner crossings, once and outside CI (benches/crossings.toml): each block's short bench at the four
# crossing corners, and the hold and loop benches at the two supply crossings
CROSSINGS := ss_cold_hv ff_hot_lv ff_rc_wcs ss_rc_bcs
.PHONY: crossings
# every run goes on after a missed row (hold at ff_hot_lv misses cm_loop: pending list) and the target
# fails at the end if any run failed
crossings: extract
	fail=0; \
	for c in $(CROSSINGS); do for b in bias_wake bias_gm_temp flip_ron phase_tran amp_knet; do \
	  rm -rf build/crossings/$$b.$$c; \
	  signoff sim benches/crossings.toml $$b --corner $$c --schematic --out build/crossings/$$b.$$c || fail=1; \
	done; done; \
	for c in ss_cold_hv ff_hot_lv; do for b in hold loop; do \
	  rm -rf build/crossings/$$b.$$c; \
	  signoff sim benches/crossings.toml $$b --corner $$c --out build/crossings/$$b.$$c || fail=1; \
	done; done; \
	[ $$fail -eq 0 ]

# the input common-mode range, once and outside CI (review finding T1): the transfer staircase with the
# input common mode 0.1 V above and below vcm, at the three corners
.PHONY: icm
icm: extract
	for c in tt ss_cold ff_hot; do \
	  signoff sim benches/crossings.toml transfer_cm --corner $$c --out build/icm/$$c || exit 1; \
	done

# the switches' block bench at one corner (in CI it runs in the sign-off configuration)
.PHONY: boost
boost:
	signoff sim $(CONFIG) boost --corner $(call corner_name,$(CORNER)) --schematic

# the sequencing logic through the kit's stock OpenROAD flow (under build/flow): route violations, the
# slack at each corner, and the routed netlist against design/wake_seq.spice (flow/flow.py --update writes it)
.PHONY: flow
flow:
	python3 flow/flow.py
