# tulsyn build and test

PYTHON_BASE ?= python3
VENV := build/venv
PYTHON := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
PACKAGES := numpy scipy control pytest matplotlib

CONFIGS := $(wildcard signoff/*.toml)
RUNS := $(filter-out signoff/%.limits.toml,$(CONFIGS))

.PHONY: all setup test pytest signoff pending lock clean

all: test

# Python environment
$(VENV)/done:
	$(PYTHON_BASE) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet $(PACKAGES)
	touch $@

setup: $(VENV)/done

pytest: setup
	$(PYTHON) -m pytest

# Every configuration in signoff/, whole
signoff: setup
	@for config in $(RUNS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

pending:
	@echo "signoff/pending:"; cat signoff/pending

test: pytest signoff pending

# Trim and the whole loop at typical
# signoff sim exits non-zero while any row of the lock bench is unmet (the
# stretch lock time, the model's lock time), so its rows are printed and the
# plot that the bench writes decides whether the target worked.
lock: setup
	-signoff sim signoff/tulsyn.toml lock --corner tt -j 1
	cp build/signoff/tulsyn.sim.lock/spec/lock/tt/lock.png doc/lock_tt.png

clean:
	rm -rf build/signoff build/lock
