# boctune make targets
CORNER ?= tt
BAND ?= 5
JOBS ?= $(shell nproc)
PYTHON ?= python3

# CORNER=ss and CORNER=ff pick the hot slow and the cold fast corner
corner := $(if $(filter ss,$(CORNER)),ss_hot,$(if $(filter ff,$(CORNER)),ff_cold,$(CORNER)))
sim = signoff sim signoff/boctune.toml $(1) --corner $(corner) --samples 0

.PHONY: all gmid osc tune startup power rp pn kvco test check

all: tune rp

gmid:
	$(PYTHON) -m boctune.gmid --corner $(corner) --out build/gmid --l 0.13 0.2 0.5
	$(PYTHON) -m boctune.gmid --corner $(corner) --out build/gmid --l 0.13 0.2 --rfmode 1

osc startup power:
	$(call sim,$@)

tune kvco:
	CORNER=$(corner) $(PYTHON) benches/$@.py

rp:
	CORNER=$(corner) BAND=$(BAND) $(PYTHON) benches/rp.py

pn:
	CORNER=$(corner) SWEEP=$(SWEEP) $(PYTHON) benches/pn.py

test:
	$(PYTHON) -m pytest -q tests

check: test
	signoff run -j $(JOBS) signoff/boctune.toml
