PYTHON ?= python3
CONFIG := signoff/enaquil.toml
BENCH ?= convert
CORNER ?= tt

.PHONY: test unit signoff sim demo pattern clean

test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

demo:
	$(PYTHON) -m enaquil.demo

pattern:
	$(PYTHON) -m enaquil.pattern benches/convert_jot.inc

clean:
	rm -rf build
