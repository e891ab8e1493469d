PYTHON ?= .venv/bin/python
CORNER ?= tt_027C_1v80
JOBS ?= 2

.PHONY: venv characterise liberty unit sample check signoff pending test

venv:
	python3 -m venv .venv
	.venv/bin/pip install --quiet --no-cache-dir -r requirements.txt

characterise:
	$(PYTHON) -m drubank characterise --corner $(CORNER) --cells sdlclkp_1 dlclkp_4 --macros drubank_flop8 drubank_latch8 --jobs $(JOBS)

liberty:
	$(PYTHON) -m drubank liberty --corner $(CORNER) --cells sdlclkp_1 dlclkp_4 --macros drubank_flop8 drubank_latch8

# TEST STEPS
unit:
	$(PYTHON) -m pytest -q

sample:
	rm -rf build/cache build/tables build/lib build/run build/netlist
	$(PYTHON) -m drubank characterise --corner tt_027C_1v80 --cells sdlclkp_1 dlclkp_4 --macros drubank_flop8 drubank_latch8 --sample-macros --jobs $(JOBS)

check:
	$(PYTHON) -m drubank check-constraints --corner tt_027C_1v80 --jobs $(JOBS)
	$(PYTHON) -m drubank check-constraints --corner tt_027C_1v80 --jobs $(JOBS) --library lib/tt_027C_1v80/drubank_cells_tt_027C_1v80.lib

signoff:
	signoff run signoff/drubank.toml

pending:
	@echo "signoff/pending:"
	@grep -vE '^\s*(#|$$)' signoff/pending

test:
	@step() { start=$$(date +%s); "$$@"; status=$$?; echo "step '$$*' took $$(( $$(date +%s) - start )) s"; return $$status; }; \
	step $(MAKE) --no-print-directory unit && \
	step $(MAKE) --no-print-directory sample && \
	step $(MAKE) --no-print-directory check && \
	step $(MAKE) --no-print-directory signoff && \
	$(MAKE) --no-print-directory pending
