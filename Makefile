# boctune make targets
CORNER ?= tt
BAND ?= 5
JOBS ?= $(shell nproc)
comma := ,
PYTHON ?= python3

# CORNER=ss and CORNER=ff pick the hot slow and the cold fast corner
corner := $(if $(filter ss,$(CORNER)),ss_hot,$(if $(filter ff,$(CORNER)),ff_cold,$(CORNER)))
sim = signoff sim signoff/boctune.toml $(1) --corner $(corner) --samples 0

.PHONY: layout-core layout-buffer layout-divider divider-sensitivity chain
.PHONY: all gmid osc tune startup startup-codes power rp pn isf sensitivity kvco model bandsel flow layout kit-rules test check crossings

all: tune rp

gmid:
	$(PYTHON) -m boctune.gmid --corner $(corner) --out build/gmid --l 0.13 0.2 0.5
	$(PYTHON) -m boctune.gmid --corner $(corner) --out build/gmid --l 0.13 0.2 --rfmode 1

osc startup power divider chain:
	$(call sim,$@)

# outside CI: every band code from the enable edge at the locked corners, to choose the
# codes of the start-up bench again after the tank changes
startup-codes: layout
	signoff sim crossings/crossings.toml startup_all --samples 0 -j $(JOBS) --corner tt,ss_hot,ss_cold,ff_cold --out build/startup_codes

# Run outside signoff, these use the core that make layout extracted.
tune kvco: layout
	CORNER=$(corner) $(PYTHON) benches/$@.py

# the model bench: block sweeps, fit, model against transistors, band search on the model's table
osdi := build/model/vco_tank.osdi
$(osdi): model/vco_tank.va
	mkdir -p $(dir $@)
	openvaf $< -o $@

model: layout $(osdi)
	CORNER=$(corner) $(PYTHON) benches/model.py

# band-select search and reset test in Icarus on the model's table at CORNER
bandsel: layout $(osdi)
	CORNER=$(corner) $(PYTHON) benches/bandsel.py

# band-select logic through the stock OpenROAD flow, in build/flow
flow:
	$(PYTHON) flow/run.py

rp: layout
	CORNER=$(corner) BAND=$(BAND) $(PYTHON) benches/rp.py

pn: layout
	CORNER=$(corner) SWEEP=$(SWEEP) $(PYTHON) benches/pn.py

# outside CI: the divider's least input amplitude that divides, 4 to 16 GHz, and its
# self-oscillation frequency at CORNER, into doc/divider_sensitivity.png
divider-sensitivity:
	CORNER=$(corner) $(PYTHON) benches/divider_sensitivity.py

# impulse-sensitivity estimate beside the pn bench's, at code CODE and Vtune VTUNE (2 and 0.55 V unless given)
isf: layout
	CORNER=$(corner) $(PYTHON) benches/isf.py $(if $(CODE),--code $(CODE)) $(if $(VTUNE),--vtune $(VTUNE))

# drift, pushing, harmonics, the Vtune port and the band search's hold at CORNER, outside CI
sensitivity: layout
	CORNER=$(corner) $(PYTHON) benches/sensitivity.py $(if $(CODE),--code $(CODE))

# The kit's PCells need the klayout module of PYTHON_EXE, with gdstk beside it in build/layout/site.
PYTHON_EXE ?= python3

layout: layout-core layout-buffer layout-divider

layout-core:
	PYTHONPATH=build/layout/site $(PYTHON_EXE) layout/vco_core.py
	signoff extract signoff/vco_core.toml vco_core

layout-buffer:
	PYTHONPATH=build/layout/site $(PYTHON_EXE) layout/vco_buffer.py
	signoff extract signoff/vco_buffer.toml vco_buffer

layout-divider:
	PYTHONPATH=build/layout/site $(PYTHON_EXE) layout/vco_divider.py
	signoff extract signoff/vco_divider.toml vco_divider

kit-rules: layout
	$(PYTHON) layout/kit_rules.py build/layout/vco_core.gds --top vco_core
	$(PYTHON) layout/kit_rules.py build/layout/vco_buffer.gds --top vco_buffer
	$(PYTHON) layout/kit_rules.py build/layout/vco_divider.gds --top vco_divider

test:
	$(PYTHON) -m pytest -q tests

# outside CI: the shortest bench of each block beyond the locked corners
# A row that the specification sets at tt only misses at some crossings and makes
# signoff sim exit 1, so every batch runs on, and the table marks what misses and
# stops on a batch that wrote no figures.
crossing = -signoff sim crossings/crossings.toml osc startup tune divider --samples 0 -j $(JOBS) --corner $(1) --out build/crossings/$(2)
crossings:
	$(call crossing,ss_cold_high$(comma)ff_hot_low$(comma)tt_hot_high$(comma)ff_hot_high$(comma)ss_fast_passives$(comma)ff_slow_passives,nominal)
	$(call crossing,ff_cold$(comma)ss_cold_high,reference_high) --at iref_scale=1.1
	$(call crossing,ss_hot$(comma)ss_cold,reference_low) --at iref_scale=0.9
	-signoff sim crossings/crossings.toml power --samples 0 --corner ff_hot_high --out build/crossings/standby --at iref_scale=1.1
	$(PYTHON) doc/crossings_table.py build/crossings > doc/crossings.rst

check: test kit-rules $(osdi)
	@echo "signoff/pending, the figures and parts not met yet:"
	@cat signoff/pending
	signoff run -j $(JOBS) signoff/vco_core.toml
	signoff run -j $(JOBS) signoff/vco_buffer.toml
	signoff run -j $(JOBS) signoff/vco_divider.toml
	signoff run -j $(JOBS) signoff/boctune.toml
