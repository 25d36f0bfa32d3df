CONFIG := signoff/dda.toml
CORNER ?= tt
BENCHES := sp tran power startup cell noise settle bias gatecap device
PYTHON ?= python3

.PHONY: all typical test pytest signoff tables sizing-check cell-sizing $(BENCHES) clean

all: typical

# every bench at one corner, then the results table of each
typical:
	@for bench in $(BENCHES); do signoff sim $(CONFIG) $$bench --corner $(CORNER) || exit 1; done
	@for bench in $(BENCHES); do cat build/signoff/dda.sim.$$bench/spec/table.md; echo; done

$(BENCHES):
	signoff sim $(CONFIG) $@ --corner $(CORNER)

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# every configuration, whole
signoff:
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config || exit 1; \
	done

# sizing tables and the cell search, outside signoff
tables:
	$(PYTHON) -m model.sizing tables

sizing-check: tables
	$(PYTHON) -m model.sizing check

cell-sizing: tables
	$(PYTHON) -m model.sizing cell

clean:
	rm -rf build
