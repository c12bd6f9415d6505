SIGNOFF ?= signoff

# the project's Python packages live in a virtual environment under build/, because a system Python that Debian
# manages refuses pip installs. Its bin folder leads PATH, so the benches' python3 is the same interpreter, also in
# the copies that the fault stage builds.
VENV := $(CURDIR)/build/venv
export PATH := $(VENV)/bin:$(PATH)
PYTHON ?= python3

.PHONY: all top test unit signoff pending budget results plots clean layout switch-tables venv

all: top

venv: $(VENV)/bin/pytest

$(VENV)/bin/pytest:
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install -q --disable-pip-version-check --no-cache-dir \
	  pytest==9.2.0 numpy==2.4.6 klayout==0.30.12

top: venv layout
	$(SIGNOFF) sim signoff/coilpa.toml top --corner tt

# the unit tests run beside the sign-off, which keeps every core busy for half an hour, and their log follows it
test: venv layout
	@mkdir -p build
	@( $(PYTHON) -m pytest tests -q > build/unit.log 2>&1; echo $$? > build/unit.status ) & unit=$$!; \
	$(MAKE) --no-print-directory signoff; signoff=$$?; \
	wait $$unit; \
	echo "== unit tests, run beside the sign-off"; cat build/unit.log; \
	$(MAKE) --no-print-directory pending; \
	test "$$(cat build/unit.status)" = 0 && test $$signoff = 0

unit: venv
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

plots: venv
	$(PYTHON) -c 'import matplotlib' 2>/dev/null || $(VENV)/bin/python -m pip install -q --disable-pip-version-check \
	  --no-cache-dir matplotlib==3.10.8
	$(PYTHON) -m coilpa.plots

switch-tables:
	$(PYTHON) -m coilpa.switch_tables
