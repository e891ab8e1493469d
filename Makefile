PYTHON ?= .venv/bin/python
CORNER ?= tt_027C_1v80
JOBS ?= 2

.PHONY: venv characterise liberty unit sample check signoff noted readers pending test release

venv:
	python3 -m venv .venv
	.venv/bin/pip install --quiet --no-cache-dir -r requirements.txt

characterise:
	$(PYTHON) -m drubank characterise --corner $(CORNER) --cells sdlclkp_1 dlclkp_4 --macros drubank_flop8 drubank_latch8 --jobs $(JOBS)

liberty:
	$(PYTHON) -m drubank liberty --corner $(CORNER) --cells sdlclkp_1 dlclkp_4 --macros drubank_flop8 drubank_latch8

# TEST STEPS
# one file a worker, so each module's fixtures run once
unit:
	$(PYTHON) -m pytest -q -n $(JOBS) --dist loadfile

sample:
	rm -rf build/cache build/tables build/lib build/run build/netlist
	$(PYTHON) -m drubank characterise --corner tt_027C_1v80 --cells sdlclkp_1 dlclkp_4 --macros drubank_flop8 drubank_latch8 --sample-macros --jobs $(JOBS)

# bank constraint groups the libraries carry
BANK_TABLES = drubank_flop8/CLK/min_pulse_width drubank_flop8/D/setup_rising drubank_flop8/D/hold_rising drubank_flop8/SCD/setup_rising drubank_flop8/SCD/hold_rising drubank_flop8/GATE/setup_rising drubank_flop8/GATE/hold_rising

check:
	$(PYTHON) -m drubank check-constraints --corner tt_027C_1v80 --jobs $(JOBS)
	$(PYTHON) -m drubank check-constraints --corner tt_027C_1v80 --jobs $(JOBS) --library lib/tt_027C_1v80/drubank_cells_tt_027C_1v80.lib
	$(PYTHON) -m drubank check-energy --corner tt_027C_1v80 --entries all --jobs $(JOBS)
	$(PYTHON) -m drubank check-energy --corner tt_027C_1v80 --entries all --jobs $(JOBS) --library lib/tt_027C_1v80/drubank_cells_tt_027C_1v80.lib
	$(PYTHON) -m drubank check-energy --corner tt_027C_1v80 --jobs $(JOBS) --macros
	$(PYTHON) -m drubank check-energy --corner tt_027C_1v80 --jobs $(JOBS) --macros --library lib/tt_027C_1v80/drubank_macros_tt_027C_1v80.lib
	$(PYTHON) -m drubank check-bank-constraints --corner tt_027C_1v80 --jobs $(JOBS) --tables $(BANK_TABLES)
	$(PYTHON) -m drubank check-bank-constraints --corner tt_027C_1v80 --jobs $(JOBS) --tables $(BANK_TABLES) --library lib/tt_027C_1v80/drubank_macros_tt_027C_1v80.lib

signoff:
	signoff run signoff/sample.toml

noted:
	$(PYTHON) -m drubank check-noted --report build/signoff/sample/report.json --corner tt_027C_1v80 --library build/lib/tt_027C_1v80/drubank_sample_tt_027C_1v80.lib --jobs $(JOBS)

readers:
	signoff run signoff/drubank.toml --only lock,liberty,reference,rebuilt

pending:
	@echo "signoff/pending:"
	@grep -vE '^\s*(#|$$)' signoff/pending

test:
	@step() { start=$$(date +%s); "$$@"; status=$$?; echo "step '$$*' took $$(( $$(date +%s) - start )) s"; return $$status; }; \
	step $(MAKE) --no-print-directory unit && \
	step $(MAKE) --no-print-directory sample && \
	step $(MAKE) --no-print-directory check && \
	step $(MAKE) --no-print-directory signoff && \
	step $(MAKE) --no-print-directory noted && \
	step $(MAKE) --no-print-directory readers && \
	$(MAKE) --no-print-directory pending

# RELEASE
# every cell and macro of the full libraries, after a full characterisation; the report is written whatever the verdict
RELEASE_LIBS = $(wildcard build/lib/*/drubank_cells_*.lib build/lib/*/drubank_macros_*.lib)

release:
	@mkdir -p build/reports; \
	signoff run signoff/drubank.toml --release > build/reports/signoff_release.log 2>&1; status=$$?; \
	tail -n 3 build/reports/signoff_release.log; \
	$(PYTHON) -m drubank check-noted --report build/signoff/drubank/report.json --corner tt_027C_1v80 $(addprefix --library ,$(RELEASE_LIBS)) --jobs $(JOBS) > build/reports/noted_release.log 2>&1 || status=1; \
	tail -n 1 build/reports/noted_release.log; \
	$(PYTHON) -m drubank.release --log build/reports/signoff_release.log --noted build/reports/noted_release.log $(addprefix --library ,$(RELEASE_LIBS)) || exit 1; \
	exit $$status
