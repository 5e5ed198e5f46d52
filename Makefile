# esdualrail build

PYTHON ?= .venv/bin/python
BUILD := build

.PHONY: all setup rules layout netlists views test clean

all: setup rules layout netlists

setup: .venv/ready

.venv/ready: requirements.txt
	python3 -m venv .venv
	.venv/bin/pip install --quiet -r requirements.txt
	touch $@

rules: setup
	$(PYTHON) -m esdualrail.rules $(BUILD)/rules.json

layout: rules
	$(PYTHON) -m esdualrail.layout --rules $(BUILD)/rules.json --out $(BUILD)

netlists: setup
	$(PYTHON) -m esdualrail.netlist --out $(BUILD)/netlists

# copy the built views over the committed ones; run by hand before a commit, never in CI
views:
	cp $(BUILD)/netlists/*.spice netlists/
	cp $(BUILD)/lef/*.lef lef/

test: all
	$(PYTHON) -m pytest -q tests
	signoff run signoff/esdualrail.toml | tee $(BUILD)/signoff.out
	@tail -n 1 $(BUILD)/signoff.out | grep -Eq '^SIGNOFF (PASS|OPEN)'
	@echo "== signoff/pending"; cat signoff/pending
	@echo "== tests/misses.txt"; cat tests/misses.txt

clean:
	rm -rf $(BUILD)
