CONFIG := signoff/dda.toml
CORNER ?= tt
BENCHES := sp tran power startup cell noise settle model bias trip gatecap device

# python packages live in a venv outside the tree, so that signoff's fault copies stay small
VENV ?= $(HOME)/.cache/luglinedrive/venv
PYTHON := $(VENV)/bin/python
export PATH := $(VENV)/bin:$(PATH)

.PHONY: all venv typical build test pytest signoff tables sizing-check cell-sizing cell-mismatch startup-mismatch crossings ripple layout extract rc-extract rc-record antenna compare picture twotone twotone-corners model-twotone compression compression-report supply-edge backpower pd-sequences wakeup-plot diagram plots datasheet-table $(BENCHES) clean

all: typical

venv: $(VENV)/ready

$(VENV)/ready: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

# every bench at one corner, then the results table of each
typical: venv extract
	@for bench in $(BENCHES); do signoff sim $(CONFIG) $$bench --corner $(CORNER) || exit 1; done
	@for bench in $(BENCHES); do cat build/signoff/dda.sim.$$bench/spec/table.md; echo; done

$(BENCHES): venv extract
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# the core's layout, and its extraction with the fingers merged, which every configuration simulates
layout: venv
	$(PYTHON) layout/dda_core.py

extract: layout
	signoff extract layout/extract.toml dda_core
	$(PYTHON) layout/merge_fingers.py build/extracted/dda_core.spice build/extracted/dda_core.merged.spice

# magic's resistance extraction of the core; signoff writes it over the capacitance-only
# build/extracted/dda_core.spice, so it is copied to its own file and the other is put back
RC_NETLIST := build/extracted/dda_core.rc.spice

rc-extract: extract
	@rm -f $(RC_NETLIST); cp build/extracted/dda_core.spice build/extracted/dda_core.c.keep
	@signoff extract layout/extract_rc.toml dda_core && cp build/extracted/dda_core.spice $(RC_NETLIST); \
	status=$$?; mv build/extracted/dda_core.c.keep build/extracted/dda_core.spice; exit $$status
	@echo "$(RC_NETLIST): $$(grep -c '^R' $(RC_NETLIST)) resistors, $$(grep -c '^X' $(RC_NETLIST)) devices"

# dc currents and vss rise on the resistance extraction and on the capacitance-only netlist at
# every corner of RC_CORNERS, and the sp runs below, recorded in doc/records.rst; 4 to 12 minutes
# a corner and more for the sp run on the resistance extraction, so not in test.
# magic keeps one port node of all the vss pins, so the setup ties the others to ground from
# magic's node positions (RC_MAGIC) and the drawing.
RC_CORNERS ?= $(CORNER)
RC_VIEWS := c:build/extracted/dda_core.merged.spice rc:$(RC_NETLIST)
RC_MAGIC := build/signoff/extract_rc.extract.dda_core/cells/dda_core/rc

# the sp bench's high range at RC_SP_CORNER, to check the drawn gate resistance: the
# capacitance-only netlist with rgate at each value below, and the resistance extraction, which
# draws its own gate resistance, with almost none at the taps
RC_SP_CORNER ?= ss_hot
RC_SP_RUNS ?= c:0.001 c:6.21 c:8.32 c:12 c:16 rc:0.001

rc-record: venv rc-extract
	@for corner in $(RC_CORNERS); do for view in $(RC_VIEWS); do \
	  name=$${view%%:*}; netlist=$${view#*:}; run=build/rc/$$name.$$corner; \
	  rm -rf $$run; $(PYTHON) -m measure.rc_record setup $$run $$corner $$netlist \
	    --layout build/gds/dda_core.gds --magic $(RC_MAGIC) || exit 1; \
	  start=$$(date +%s); \
	  (cd $$run && ngspice -b $(CURDIR)/bench/rc_dc.sp > run.log 2>&1) || { tail -20 $$run/run.log; exit 1; }; \
	  echo "$$name netlist at $$corner: ngspice took $$(( $$(date +%s) - start )) s"; \
	  $(PYTHON) -m measure.rc_record figures $$run || { tail -20 $$run/run.log; exit 1; }; \
	done; done
	@for entry in $(RC_SP_RUNS); do \
	  name=$${entry%%:*}; ohms=$${entry#*:}; run=build/rc/sp.$$name.$(RC_SP_CORNER).$$ohms; \
	  case $$name in c) netlist=build/extracted/dda_core.merged.spice;; rc) netlist=$(RC_NETLIST);; *) exit 1;; esac; \
	  rm -rf $$run; $(PYTHON) -m measure.rc_record setup $$run $(RC_SP_CORNER) $$netlist \
	    --layout build/gds/dda_core.gds --magic $(RC_MAGIC) > /dev/null || exit 1; \
	  echo ".param rgate=$$ohms" > $$run/rgate.spice; \
	  start=$$(date +%s); \
	  (cd $$run && ngspice -b $(CURDIR)/bench/rc_sp.sp > run.log 2>&1) || { tail -20 $$run/run.log; exit 1; }; \
	  echo "sp bench, high range, $$name netlist at $(RC_SP_CORNER) with rgate $$ohms ohm: ngspice took $$(( $$(date +%s) - start )) s"; \
	  $(PYTHON) -m measure.rc_record sp $$run || { tail -20 $$run/run.log; exit 1; }; \
	done

# magic's antenna rules, which signoff does not run, on the flattened core
antenna: layout
	$(PYTHON) layout/antenna.py build/gds/dda_core.gds dda_core build/antenna

# the device check compares the sizing tables with signoff
build: sizing-check extract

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
	$(PYTHON) -m sizing.tables tables

sizing-check: tables
	$(PYTHON) -m sizing.tables check

cell-sizing: tables
	$(PYTHON) -m sizing.cell

# cell mismatch at the extreme corners, recorded in doc/records.rst
# a row missed here is a figure of the record; only a run that gives no figures fails
cell-mismatch: venv extract
	@mkdir -p build/cell-mismatch; status=0; \
	for corner in ss_cold ff_cold; do \
	  log=build/cell-mismatch/$$corner.log; \
	  signoff sim $(CONFIG) cell --corner $$corner --samples 10 --out build/cell-mismatch/$$corner > $$log 2>&1; \
	  grep -q "^Not a sign-off" $$log && grep "^cell \|^row" $$log || { cat $$log; status=1; }; \
	done; exit $$status

# start-up under mismatch, 100 draws a run, recorded in doc/records.rst
# every case sets tramp, dip_v and dip_time, so that the ramp and dip rows share their runs
# seeds 2 and 3 at ss_cold after slow ramps and after dips from a running state, seed 2 at the
# other extreme corners, and the draws that the first start-up left dead named with their currents
STARTUP_CASES := ramp_1m:tramp=1m,dip_v=1.0,dip_time=0 ramp_10m:tramp=10m,dip_v=1.0,dip_time=0 dip_1v0_1us:tramp=10u,dip_v=1.0,dip_time=1u \
  dip_1v0_10us:tramp=10u,dip_v=1.0,dip_time=10u dip_1v1_10us:tramp=10u,dip_v=1.1,dip_time=10u
STARTUP_RUNS := $(foreach seed,2 3,$(foreach case,$(STARTUP_CASES),ss_cold:$(seed):$(case))) \
  ss_hot:2:ramp_1m:tramp=1m,dip_v=1.0,dip_time=0 ff_cold:2:ramp_1m:tramp=1m,dip_v=1.0,dip_time=0
FIRST_DEAD := 20005 20009 20016 20020 20064 20093 30011 30013 30028 30062 30087
STARTUP_JOBS ?= 8

startup-mismatch: venv extract
	@mkdir -p build/startup; status=0; \
	for run in $(STARTUP_RUNS); do \
	  corner=$$(echo $$run | cut -d: -f1); seed=$$(echo $$run | cut -d: -f2); \
	  name=$$(echo $$run | cut -d: -f3); at=$$(echo $$run | cut -d: -f4 | tr , ' '); \
	  out=build/startup/$$corner.seed$$seed.$$name; \
	  signoff sim $(CONFIG) startup --corner $$corner --samples 100 --seed $$seed -j $(STARTUP_JOBS) \
	    $$(for a in $$at; do echo --at $$a; done) --out $$out > $$out.log || status=1; \
	  echo "$$corner seed $$seed $$name"; grep "^row startup_ramp_mismatch\|rror" $$out.log; \
	done; \
	echo "draws left dead by the first start-up:"; \
	grep -h -E "sample ($(subst $(space),|,$(FIRST_DEAD)))," build/startup/*/spec/values.csv | grep "^startup_ramp_mismatch,"; \
	exit $$status

# each block's shortest bench at the crossings of the specification's ranges, recorded in doc/records.rst
# a row missed here that signoff/pending lists is a figure of the record; any other failure stops
CROSSINGS := ss_cold_lowres ff_hot_lowres ff_hot_highres ss_hot_1v9_lowres ff_cold_highres ff_hot_1v9_lowres
CROSSING_BENCHES := bias trip cell sp tran startup power powerdown
# the lines are tuned on the extracted core, whose gate taps carry more than the schematic's
CROSSING_VIEW ?=

crossings: venv extract
	@mkdir -p build/crossings
	@for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do \
	  log=build/crossings/$$bench.$$corner.log; \
	  signoff sim bench/crossings.toml $$bench --corner $$corner $(CROSSING_VIEW) > $$log 2>&1 || { \
	    missed=$$(sed -n 's/^row \([a-z0-9_]*\), missed.*/\1/p' $$log); \
	    test -n "$$missed" && grep -q "^Not a sign-off" $$log || { cat $$log; exit 1; }; \
	    for row in $$missed; do grep -q "^dda:spec:$$row " signoff/pending || { cat $$log; exit 1; }; done; }; \
	  grep -h "^$$bench \|^row" $$log; \
	done; done

# supply rejection, recorded in doc/records.rst: 10 mV on vdd at 100 MHz and at 1 MHz under a
# 1 GHz tone. the 1 MHz run needs whole ripple periods at picosecond steps, about 3 us of transient
RIPPLE_VIEW ?=
RIPPLE_RUNS := 100mhz:ripple_mhz=100 1mhz:ripple_mhz=1,settle_ns=1000,window_ns=2000

ripple: venv $(if $(RIPPLE_VIEW),,extract)
	@mkdir -p build/ripple; status=0; \
	for run in $(RIPPLE_RUNS); do \
	  name=$$(echo $$run | cut -d: -f1); at=$$(echo $$run | cut -d: -f2 | tr , ' '); \
	  out=build/ripple/$(CORNER).$$name; \
	  signoff sim $(CONFIG) ripple --corner $(CORNER) $(RIPPLE_VIEW) \
	    $$(for a in $$at; do echo --at $$a; done) --out $$out > $$out.log || { cat $$out.log; status=1; }; \
	  grep "^ripple " $$out.log; \
	done; \
	exit $$status

# two-tone of the whole amplifier, recorded in doc/records.rst
# TWOTONE_AT sets deck parameters, for example TWOTONE_AT="tone_ghz=2.5 step_ps=0.5"
TWOTONE_AT ?=
TWOTONE_JOBS ?= 2
empty :=
space := $(empty) $(empty)
TWOTONE_RUN := $(subst $(space),_,$(strip $(CORNER) $(subst =,_,$(TWOTONE_AT))))

twotone: venv extract
	@mkdir -p build/twotone
	signoff sim $(CONFIG) twotone --corner $(CORNER) $(foreach at,$(TWOTONE_AT),--at $(at)) \
	  --out build/twotone/$(TWOTONE_RUN) > build/twotone/$(TWOTONE_RUN).log || { cat build/twotone/$(TWOTONE_RUN).log; exit 1; }
	@grep "^twotone " build/twotone/$(TWOTONE_RUN).log

# every locked corner, at 1.0 and 2.5 GHz
twotone-corners: venv extract
	@mkdir -p build/twotone
	signoff sim $(CONFIG) twotone -j $(TWOTONE_JOBS) --at tone_ghz=1.0,2.5 \
	  --out build/twotone/corners > build/twotone/corners.log || { cat build/twotone/corners.log; exit 1; }
	@grep "^twotone " build/twotone/corners.log

# the model against the two-tone of the whole amplifier, recorded in doc/records.rst. each case is
# CORNER:DBM, a crossing runs through bench/crossings.toml, and the runs go one at a time
MODEL_CASES ?= tt:-20 ss_hot:-20 ss_cold:-20 ff_cold:-20 ff_hot_lowres:-20 tt:-10

model-twotone: venv extract
	@mkdir -p build/model-twotone
	@for run_case in $(MODEL_CASES); do corner=$${run_case%%:*}; level=$${run_case#*:}; \
	  case " $(CROSSINGS) " in *" $$corner "*) config=bench/crossings.toml;; *) config=$(CONFIG);; esac; \
	  run=build/model-twotone/$${corner}_$$level; \
	  signoff sim $$config twotone -j 1 --corner $$corner --at tone_ghz=1.0,1.7,2.5 --at tone_dbm=$$level \
	    --out $$run.twotone > $$run.twotone.log || { cat $$run.twotone.log; exit 1; }; \
	  signoff sim $$config model --corner $$corner --at tone_dbm=$$level \
	    --out $$run.model > $$run.model.log || { cat $$run.model.log; exit 1; }; \
	done
	$(PYTHON) -m measure.model_twotone build/model-twotone $(MODEL_CASES) | tee build/model-twotone/table.md

# output compression at 1.0 and 2.5 GHz with the cells' peak device voltages, and the two-tone at
# -20 dBm for the output intercept, one locked corner after another, recorded in doc/records.rst.
# COMPRESSION_CORNERS reruns some corners alone, and compression-report reads every corner's logs
COMPRESSION_CORNERS ?= tt ss_hot ss_cold ff_cold
COMPRESSION_DBM := -25,-20,-10,-8,-7,-6,-5,-4,-3,-2,-1,0,1,2,3,4
COMPRESSION_JOBS ?= 2

compression: venv extract
	@mkdir -p build/compression
	@for corner in $(COMPRESSION_CORNERS); do \
	  echo "compression at $$corner"; \
	  log=build/compression/twotone.$$corner.log; \
	  signoff sim $(CONFIG) twotone --corner $$corner -j $(COMPRESSION_JOBS) --at tone_ghz=1.0,2.5 \
	    --out build/compression/twotone.$$corner > $$log || { cat $$log; exit 1; }; \
	  log=build/compression/sweep.$$corner.log; \
	  signoff sim $(CONFIG) compression --corner $$corner -j $(COMPRESSION_JOBS) --at tone_ghz=1.0,2.5 \
	    --at tone_dbm=$(COMPRESSION_DBM) --out build/compression/sweep.$$corner > $$log || { cat $$log; exit 1; }; \
	done
	$(MAKE) --no-print-directory compression-report

compression-report: venv
	$(PYTHON) -m measure.compression --config $(CONFIG) --runs build/compression --plot doc/dda_p1db.png

# supply edges for the rise-time rating, recorded in doc/records.rst: the cells' device voltages
# over 2 us after fast edges and over 60 us after the fastest (supply_edge bench), and the
# start-up after the same edges and after slow ramps (startup bench, without its mismatch rows),
# one corner after another
EDGE_CORNERS ?= tt ss_hot ss_cold ff_cold
EDGE_NS ?= 10,20,50,100
EDGE_LONG_NS ?= 10
EDGE_RAMPS ?= 10n,20n,50n,10m
EDGE_JOBS ?= 2

supply-edge: venv extract
	@mkdir -p build/supply_edge
	@for corner in $(EDGE_CORNERS); do \
	  log=build/supply_edge/edge.$$corner.log; \
	  signoff sim $(CONFIG) supply_edge --corner $$corner -j $(EDGE_JOBS) --at edge_ns=$(EDGE_NS) \
	    --out build/supply_edge/edge.$$corner > $$log || { cat $$log; exit 1; }; \
	  grep "^supply_edge " $$log; \
	  log=build/supply_edge/long.$$corner.log; \
	  signoff sim $(CONFIG) supply_edge --corner $$corner -j $(EDGE_JOBS) --at edge_ns=$(EDGE_LONG_NS) \
	    --at after_us=60 --at step_ps=1000 --out build/supply_edge/long.$$corner > $$log || { cat $$log; exit 1; }; \
	  grep "^supply_edge " $$log; \
	  log=build/supply_edge/startup.$$corner.log; \
	  signoff sim $(CONFIG) startup --corner $$corner -j $(EDGE_JOBS) --samples 0 --at tramp=$(EDGE_RAMPS) \
	    --out build/supply_edge/startup.$$corner > $$log || { cat $$log; exit 1; }; \
	  grep "^startup " $$log; \
	done

# the range pin with vdd unpowered, recorded in doc/records.rst
BACKPOWER_LEVELS ?= 0.3,0.5,1.8

backpower: venv extract
	@mkdir -p build/backpower
	@for corner in $(EDGE_CORNERS); do \
	  log=build/backpower/$$corner.log; \
	  signoff sim $(CONFIG) backpower --corner $$corner --at level_v=$(BACKPOWER_LEVELS) \
	    --out build/backpower/$$corner > $$log || { cat $$log; exit 1; }; \
	  grep "^backpower " $$log; \
	done

# power-down records in doc/records.rst: the sequences that a user can make (enable during a supply
# ramp, a range change while down, a supply dip while down) and the wake-up under mismatch at ss_cold
PD_SAMPLES ?= 30

pd-sequences: venv extract
	@mkdir -p build/pdseq
	@for sequence in 1 2 3; do log=build/pdseq/seq$$sequence.log; \
	  signoff sim $(CONFIG) pdsequence --corner tt -j 1 --at sequence=$$sequence \
	    --out build/pdseq/seq$$sequence > $$log || { cat $$log; exit 1; }; grep "^pdsequence " $$log; done
	@log=build/pdseq/mismatch.log; \
	signoff sim $(CONFIG) powerdown --corner ss_cold -j 2 --samples $(PD_SAMPLES) \
	  --out build/pdseq/mismatch > $$log || { cat $$log; exit 1; }; grep "^powerdown \|^row" $$log

# the datasheet's wake-up plot, from the powerdown bench at tt on the extracted core
wakeup-plot: venv extract
	signoff sim $(CONFIG) powerdown --corner tt --out build/wakeup
	$(PYTHON) -m measure.wakeup_plot --run build/wakeup/spec/powerdown/tt --label "tt, extracted" --out doc/dda_wakeup.png

# layout pictures for the docs, through klayout's own python ($PYTHON_EXE)
PICTURE_PYTHON ?= $(or $(PYTHON_EXE),python3)

picture: layout
	$(PICTURE_PYTHON) layout/picture.py build/gds/dda_core.gds doc/dda_core_layout.png 2000
	$(PICTURE_PYTHON) layout/picture.py build/gds/dda_core.gds doc/dda_cell_tile.png 1400 406 0 609 74

# every row on the schematic and on the extracted core, side by side
COMPARE_BENCHES := sp tran power startup cell noise settle powerdown

# a bench whose run misses rows still gives its figures: on the extracted core only rows that
# signoff/pending lists, on the schematic also the rows of SCHEMATIC_MISSES. any other failure
# stops the comparison
# the lines are tuned on the extracted gate taps, so the schematic misses ripple_hi at ff_cold
SCHEMATIC_MISSES := ripple_hi

compare: venv extract
	@rm -rf build/compare; mkdir -p build/compare/schematic build/compare/extracted
	@for bench in $(COMPARE_BENCHES); do for view in schematic extracted; do \
	  log=build/compare/$$bench.$$view.log; \
	  signoff sim $(CONFIG) $$bench $$(test $$view = schematic && echo --schematic) > $$log 2>&1 || { \
	    missed=$$(sed -n 's/^row \([a-z0-9_]*\), missed.*/\1/p' $$log); \
	    test -n "$$missed" && grep -q "^Not a sign-off" $$log || { cat $$log; exit 1; }; \
	    for row in $$missed; do grep -q "^dda:spec:$$row " signoff/pending || \
	      { test $$view = schematic && echo " $(SCHEMATIC_MISSES) " | grep -q " $$row "; } || { cat $$log; exit 1; }; done; \
	    echo "$$bench, $$view: missed rows, listed in signoff/pending or SCHEMATIC_MISSES: $$missed"; }; \
	  cp build/signoff/dda.sim.$$bench/spec/values.csv build/compare/$$view/$$bench.csv; \
	done; done
	$(PYTHON) -m measure.compare build/compare/schematic build/compare/extracted | tee build/compare/table.md

# datasheet figures: the block diagram, the curves of the sp bench and of the model at every
# locked corner, and the two-tone points
diagram: venv
	$(PYTHON) -m measure.block_diagram doc/dda_block_diagram.png

plots: venv extract diagram twotone-corners
	signoff sim $(CONFIG) sp
	signoff sim $(CONFIG) model
	$(PYTHON) -m measure.plots --config $(CONFIG) --sp build/signoff/dda.sim.sp \
	  --model build/signoff/dda.sim.model --two-tone build/twotone/corners.log --out doc

# the datasheet's electrical table, from the last signoff run of the amplifier
datasheet-table: venv
	$(PYTHON) -m measure.datasheet_table --config $(CONFIG) --run build/signoff/dda --sheet doc/datasheet.md

clean:
	rm -rf build
