# tagref

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt

.PHONY: install sim test unit signoff pending clean

install:
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check -e '.[test]'

sim: install
	signoff sim signoff/tagref.toml function --corner $(CORNER)

unit: install
	$(PYTHON) -m pytest -q

signoff:
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

test: unit pending signoff

clean:
	rm -rf build
