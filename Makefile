PYTHON ?= python3
INSTALLED := build/.installed

.PHONY: gds schematics test ringcheck signoff clean

$(INSTALLED): pyproject.toml
	$(PYTHON) -m pip install -q -e ".[test]"
	mkdir -p build && touch $@

gds: $(INSTALLED)
	$(PYTHON) -m rapid_reset build

schematics: $(INSTALLED)
	$(PYTHON) cells/write_pairs.py

# checks the layouts in build/gds as they stand; make gds first
ringcheck: $(INSTALLED)
	$(PYTHON) -m rapid_reset.ringcheck $(patsubst %,build/gds/%.gds,$(shell $(PYTHON) -m rapid_reset list --gates))

test: $(INSTALLED)
	$(PYTHON) -m pytest -q tests

signoff: gds schematics
	$(MAKE) ringcheck
	signoff run signoff/primitives.toml
	signoff run signoff/frontend.toml
	@echo "open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
