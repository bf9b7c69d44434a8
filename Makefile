# ogee-prescale: cell views, tests and sign-off

PYTHON ?= python3
OGEE := $(PYTHON) -m ogee.cli
SIGNOFF ?= signoff
export PDK := ihp-sg13g2

DRAWN = $(shell $(OGEE) drawn)

.PHONY: library netlists layouts lefs views test pytest signoff pending clean

library: lefs

netlists:
	$(OGEE) netlist $(DRAWN)

layouts: netlists
	$(OGEE) layout $(DRAWN)

lefs: layouts
	$(OGEE) lef $(DRAWN)

# Committed views are refreshed by hand after a change, never by CI.
views: library
	mkdir -p lef
	for cell in $(DRAWN); do cp build/lef/$$cell.lef lef/; done

TIMED := tools/timed

test:
	@$(TIMED) pytest $(MAKE) --no-print-directory pytest
	@$(TIMED) build $(MAKE) --no-print-directory library
	@$(TIMED) signoff $(MAKE) --no-print-directory signoff

pytest:
	$(PYTHON) -m pytest -q

# The whole sign-off; its verdict is the target's status, after the open items are printed.
signoff:
	@status=0; $(SIGNOFF) run signoff/ogee.toml || status=$$?; \
	$(MAKE) --no-print-directory pending; exit $$status

pending:
	@echo "signoff/pending:"; cat signoff/pending

clean:
	rm -rf build
