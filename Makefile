PYTHON ?= python3
INSTALLED := build/.installed

.PHONY: gds test signoff clean

$(INSTALLED): pyproject.toml
	$(PYTHON) -m pip install -q -e ".[test]"
	mkdir -p build && touch $@

gds: $(INSTALLED)
	$(PYTHON) -m rapid_reset build

test: $(INSTALLED)
	$(PYTHON) -m pytest -q tests

signoff: gds
	signoff run signoff/primitives.toml
	@echo "open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
