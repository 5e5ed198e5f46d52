# esdualrail build

PYTHON ?= .venv/bin/python
BUILD := build
CONFIG := signoff/esdualrail.toml

KIT_CELLS := sg13g2_and2_1 sg13g2_xor2_1 sg13g2_a21o_1 sg13g2_inv_1

.PHONY: all setup rules layout netlists extract hardening liberty verilog block views upsets-doc test clean

all: setup rules layout netlists extract hardening liberty verilog block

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

# extract every cell as signoff simulates it, from the built GDS and the committed schematics,
# and the kit cells that the thesis bench runs beside them
extract: layout netlists
	signoff extract $(CONFIG)
	signoff extract $(CONFIG) $(KIT_CELLS)

# check the project's hardening rules on every built GDS
hardening: layout
	klayout -b -r esdualrail/hardening.py -rd library=$(BUILD)/gds | tee $(BUILD)/hardening.out
	@grep -qx 'violations = 0' $(BUILD)/hardening.out

liberty: extract
	$(PYTHON) -m esdualrail.liberty --extracted $(BUILD)/extracted --out $(BUILD)/lib --work $(BUILD)/characterise

verilog: liberty
	$(PYTHON) -m esdualrail.verilog --out $(BUILD)/verilog

# place and route the 4-bit slice from the built LEF, GDS and typical Liberty, and stream its GDS;
# it names no other target, so that a fault's copy rebuilds only the block
block: setup
	$(PYTHON) -m esdualrail.block --out $(BUILD)/block

# copy the built views over the committed ones; run by hand before a commit, never in CI
views:
	cp $(BUILD)/netlists/*.spice netlists/
	cp $(BUILD)/lef/*.lef lef/
	mkdir -p lib verilog
	cp $(BUILD)/lib/esdualrail_*.lib lib/
	cp $(BUILD)/verilog/*.v verilog/
	cp $(BUILD)/block/final.png doc/block.png

# write doc/upsets.rst from the upset study of the last signoff run, naming that run in RUN; by hand, never in CI
upsets-doc:
	$(PYTHON) benches/seu.py --doc doc/upsets.rst --run "$(RUN)" --cases $(BUILD)/signoff/esdualrail/spec/seu/*/cases.json

test: all
	$(PYTHON) -m pytest -q tests
	signoff run $(CONFIG) | tee $(BUILD)/signoff.out
	@tail -n 1 $(BUILD)/signoff.out | grep -Eq '^SIGNOFF (PASS|OPEN)'
	@echo "== upset misses"; cat $(BUILD)/signoff/esdualrail/spec/seu/*/misses.txt
	@echo "== signoff/pending"; cat signoff/pending
	@echo "== tests/misses.txt"; cat tests/misses.txt

clean:
	rm -rf $(BUILD)
