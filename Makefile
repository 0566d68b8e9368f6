# tagref

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt
RECORD_CORNERS := tt,slow,fast,slow_hot,fast_low,fast_cold,ss_bcs,ff_wcs,sf_low,fs_low
RECORDS := build/signoff/design.sim.model_records
RECORD_SAMPLES ?= 300

.PHONY: install sim brownout mismatch records records-mismatch test unit layout png plots signoff pending clean

install:
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check -e '.[test]'

sim: install layout
	signoff sim signoff/tagref.toml function --corner $(CORNER)

brownout: layout
	signoff sim benches/design.toml brownout --corner tt,slow,fast -j 2; \
	status=$$?; for corner in tt slow fast; do echo "brownout $$corner:"; grep -e "^depth" -e "^stopped" -e "^worst" build/signoff/design.sim.brownout/spec/brownout/$$corner/run.log; done; exit $$status

mismatch: layout
	signoff sim signoff/tagref.toml bias --samples 300
	signoff sim signoff/tagref.toml trim --samples 300

records: layout
	signoff sim benches/design.toml model_records --corner $(RECORD_CORNERS) --samples 0 -j 3 --out $(RECORDS); \
	status=$$?; $(PYTHON) -m tagref.records_summary $(RECORDS)/spec/model_records && exit $$status

records-mismatch: layout
	signoff sim benches/design.toml model_records --corner tt,slow,fast --samples $(RECORD_SAMPLES) -j 3 --out $(RECORDS)_mismatch; \
	status=$$?; $(PYTHON) -m tagref.records_summary $(RECORDS)_mismatch/spec/model_records && exit $$status

unit: install
	$(PYTHON) -m pytest -q

layout:
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/tagref_core.py

png: layout
	$(PYTHON_EXE) layout/png.py

plots: layout
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check -e '.[plots]'
	$(PYTHON) -m tools.plots.trim
	$(PYTHON) -m tools.plots.supply
	$(PYTHON) -m tools.plots.startup
	$(PYTHON) -m tools.plots.psrr

signoff: layout
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

test: unit pending layout signoff

clean:
	rm -rf build
