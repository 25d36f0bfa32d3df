CONFIG := signoff/dda.toml
CORNER ?= tt
BENCHES := sp tran power startup cell noise settle bias gatecap device

# python packages live in a venv outside the tree, so that signoff's fault copies stay small
VENV ?= $(HOME)/.cache/luglinedrive/venv
PYTHON := $(VENV)/bin/python
export PATH := $(VENV)/bin:$(PATH)

.PHONY: all venv typical build test pytest signoff tables sizing-check cell-sizing cell-mismatch $(BENCHES) clean

all: typical

venv: $(VENV)/ready

$(VENV)/ready: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

# every bench at one corner, then the results table of each
typical: venv
	@for bench in $(BENCHES); do signoff sim $(CONFIG) $$bench --corner $(CORNER) || exit 1; done
	@for bench in $(BENCHES); do cat build/signoff/dda.sim.$$bench/spec/table.md; echo; done

$(BENCHES): venv
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# the sizing tables are the only built product; the device check compares them with signoff
build: sizing-check

test: build pytest signoff

pytest: venv
	$(PYTHON) -m pytest -q tests

# every configuration, whole
signoff: venv
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config || exit 1; \
	done

# sizing tables and the cell search, outside signoff
tables: venv
	$(PYTHON) -m model.sizing tables

sizing-check: tables
	$(PYTHON) -m model.sizing check

cell-sizing: tables
	$(PYTHON) -m model.sizing cell

# cell mismatch at the extreme corners, recorded in doc/records.rst
cell-mismatch: venv
	signoff sim $(CONFIG) cell --corner ss_cold --samples 10
	signoff sim $(CONFIG) cell --corner ff_cold --samples 10

clean:
	rm -rf build
