PYTHON ?= python3
CORNER ?= tt
SETUP := build/setup.done

.PHONY: setup loop blocks powerdown mismatch logic crossings test unit signoff clean

setup: $(SETUP)

$(SETUP): requirements.txt
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore -r requirements.txt
	@mkdir -p $(dir $@) && touch $@

loop: $(SETUP)
	$(PYTHON) benches/loop.py --whole --corner tt --plot doc/plots/lock_transient.png

blocks: $(SETUP)
	$(PYTHON) benches/blocks.py --corner $(CORNER) --plots doc/plots

powerdown: $(SETUP)
	$(PYTHON) benches/powerdown.py --corner $(CORNER)

mismatch: $(SETUP)
	$(PYTHON) benches/mismatch.py --corner ss --folder build/mismatch_ss

logic: $(SETUP)
	$(PYTHON) benches/logic.py

crossings: $(SETUP)
	$(PYTHON) benches/crossings.py $(CROSSINGS)

test: unit signoff

unit: $(SETUP)
	$(PYTHON) -m pytest -q tests

signoff: $(SETUP)
	signoff run signoff/eldring.toml

bench-%: $(SETUP)
	$(PYTHON) -m eldring.sim benches/cells/$*.sp --corner $(CORNER)

clean:
	rm -rf build
