SIGNOFF ?= signoff
PYTHON ?= python3

.PHONY: all top test unit signoff pending budget results plots clean layout switch-tables

all: top

top: layout
	$(SIGNOFF) sim signoff/coilpa.toml top --corner tt

# the unit tests run beside the sign-off, which keeps every core busy for half an hour, and their log follows it
test: layout
	@mkdir -p build
	@( $(PYTHON) -m pytest tests -q > build/unit.log 2>&1; echo $$? > build/unit.status ) & unit=$$!; \
	$(MAKE) --no-print-directory signoff; signoff=$$?; \
	wait $$unit; \
	echo "== unit tests, run beside the sign-off"; cat build/unit.log; \
	$(MAKE) --no-print-directory pending; \
	test "$$(cat build/unit.status)" = 0 && test $$signoff = 0

unit:
	$(PYTHON) -m pytest tests -q

signoff:
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  echo "== $(SIGNOFF) run $$config"; \
	  $(SIGNOFF) run $$config || exit 1; \
	done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

budget:
	$(PYTHON) -m coilpa.budget budget/coilpa.toml

layout:
	$(PYTHON) layout/array_side.py

clean:
	rm -rf build

results:
	$(PYTHON) -m coilpa.results

plots:
	$(PYTHON) -m coilpa.plots

switch-tables:
	$(PYTHON) -m coilpa.switch_tables
