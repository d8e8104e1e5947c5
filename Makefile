PYTHON ?= python3
CORNER ?= tt
CORNERS := tt ss ff

.PHONY: loop blocks test unit signoff rtl-test crossings clean

loop:
	$(PYTHON) benches/loop.py --corner $(CORNER) --plot doc/plots/lock_transient.png

blocks:
	$(PYTHON) benches/blocks.py --corner $(CORNER) --plots doc/plots

test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run signoff/eldring.toml

bench-%:
	$(PYTHON) -m eldring.sim benches/cells/$*.sp --corner $(CORNER)

clean:
	rm -rf build
