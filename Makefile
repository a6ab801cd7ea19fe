PYTHON ?= python3
INSTALLED := build/.installed

.PHONY: gds schematics test signoff clean

$(INSTALLED): pyproject.toml
	$(PYTHON) -m pip install -q -e ".[test]"
	mkdir -p build && touch $@

gds: $(INSTALLED)
	$(PYTHON) -m rapid_reset build

schematics: $(INSTALLED)
	$(PYTHON) cells/write_pairs.py

test: $(INSTALLED)
	$(PYTHON) -m pytest -q tests

signoff: gds schematics
	signoff run signoff/primitives.toml
	@echo "open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
