SIGNOFF ?= signoff
PYTHON ?= python3

.PHONY: all top test unit signoff pending budget results plots clean layout switch-tables

all: top

top: layout
	$(SIGNOFF) sim signoff/coilpa.toml top --corner tt

test: layout unit signoff pending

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
