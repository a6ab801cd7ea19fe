# the distribution's python refuses system-wide installs (PEP 668), so every step runs in a venv
PYTHON ?= python3
VENV := build/venv
VENV_PYTHON := $(VENV)/bin/python
INSTALLED := $(VENV)/.installed

.PHONY: gds schematics test ringcheck sizecheck picture signoff clean

$(INSTALLED): pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV_PYTHON) -m pip install -q --disable-pip-version-check -e ".[test]"
	touch $@

gds: $(INSTALLED)
	$(VENV_PYTHON) -m rapid_reset build

schematics: $(INSTALLED)
	$(VENV_PYTHON) cells/write_pairs.py

# checks the layouts in build/gds as they stand; make gds first
ringcheck: $(INSTALLED)
	$(VENV_PYTHON) -m rapid_reset.ringcheck $(patsubst %,build/gds/%.gds,$(shell $(VENV_PYTHON) -m rapid_reset list --gates))

# holds the input pair in build/gds/csa.gds to the sizing result; make gds first
sizecheck: $(INSTALLED)
	$(VENV_PYTHON) -m rapid_reset.sizecheck build/gds/csa.gds sizing/result.toml

# the amplifier's layout picture for the datasheet; make gds first
picture: $(INSTALLED)
	$(VENV_PYTHON) -m rapid_reset.picture build/gds/csa.gds doc/csa_layout.png

test: $(INSTALLED)
	$(VENV_PYTHON) -m pytest -q tests

signoff: gds schematics
	$(MAKE) ringcheck
	$(MAKE) sizecheck
	signoff run signoff/primitives.toml
	signoff run signoff/frontend.toml
	@echo "open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
