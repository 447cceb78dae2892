# tulsyn build and test

PYTHON_BASE ?= python3
VENV := build/venv
PYTHON := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
PACKAGES := numpy scipy control pytest matplotlib

CONFIGS := $(wildcard signoff/*.toml)
RUNS := $(filter-out signoff/%.limits.toml,$(CONFIGS))

.PHONY: all setup test pytest signoff pending lock clean layout layout-plot agreement logic datasheet records model test-mode-check spur-record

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

# Loop model, built once from source for every bench that runs it
model: setup
	$(PYTHON) -c "from scripts import loop_model; loop_model.build_once()"

# Every configuration in signoff/, whole
# One ngspice run a core: more runs than cores share the cores and stretch the long lock runs
# past their time limit.
CORES ?= $(shell nproc)
signoff: setup layout model
	@for config in $(RUNS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config -j $(CORES) || exit 1; \
	done

pending:
	@echo "signoff/pending:"; cat signoff/pending

test: pytest signoff pending

# Trim and the whole loop at typical
# signoff sim exits non-zero while any row of the lock bench is unmet (the
# stretch lock time, the model's lock time), so its rows are printed and the
# plot that the bench writes decides whether the target worked.
lock: setup layout model
	-signoff sim signoff/tulsyn.toml lock --corner tt -j 1
	mkdir -p build/lock
	cp build/signoff/tulsyn.sim.lock/spec/lock/tt/lock.png build/lock/lock_tt.png

# Control logic benches
logic: setup
	signoff sim signoff/tulsyn.toml logic logic_reset flow --corner tt -j 3

# Loop model records and the tuning curves of every band, run by hand and never by CI
# The table is written even when a corner failed, with that corner marked, and the
# target then fails.
records: setup
	@status=0; \
	signoff sim records/records.toml model_records --corner tt,ss_hot,ss_cold,ff_cold -j 2 --out build/records/model || status=1; \
	signoff sim records/records.toml curves --corner tt --at band=0,1,2,3,4,5,6,7 -j 4 --out build/records/curves || status=1; \
	$(PYTHON) scripts/records_table.py build/records/model --out doc/model_records.md || status=1; \
	exit $$status

# Transistor spur record at tt, run by hand and never by CI
# The record takes about 45 minutes of one core. Its figures are in the bench's log, and the
# plot of both spectra is copied into doc/. RECORD_AT passes settings, for example
# RECORD_AT="--at max_step=10p --at reltol=1e-4" for a finer record.
RECORD_AT ?=
spur-record: setup layout model
	signoff sim records/records.toml spur_record --corner tt $(RECORD_AT) -j 1 --out build/records/spur
	cp build/records/spur/spec/spur_record/tt/spur_record_tt.png doc/spur_record_tt.png

# Test-mode top level against the whole macro at tt and ss_cold, run by hand and never by CI
test-mode-check: setup layout
	signoff sim records/records.toml test_mode_check --corner tt,ss_cold -j 2 --out build/records/test_mode

# Datasheet tables and plots from the last `make test`, and the tuning curves of `make records`
DATASHEET_RUN ?= the CI run of the commit named in the README
datasheet: setup
	$(PYTHON) scripts/datasheet.py --run build/signoff/tulsyn --name "$(DATASHEET_RUN)" --records build/records/curves

# Curve against the whole loop
# Reads the loop and lock benches of the last `make test` at every corner.
agreement: setup
	$(PYTHON) scripts/agreement.py

# Drawn cells
# Magic exits 0 even when the script stops on an error, so each old GDS is removed first
# and the target fails unless a new one was written.
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3
LAYOUT_CELLS := cp vco div5 vco_buf

# The drawn div5 and vco_buf keep their estimated wire loads for the macro's benches, which still
# simulate their schematics; their own configurations compare the layout with the schematic's
# devices alone, written here without the loads.
LOADED_CELLS := div5 vco_buf

layout: $(LAYOUT_CELLS:%=layout-%) $(LOADED_CELLS:%=build/schematic/%.sp)

build/schematic/%.sp: spice/%.sp
	mkdir -p build/schematic
	sed '/^Cw_/d' $< > $@

layout-%:
	rm -f build/layout/$*.gds
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/$*.tcl </dev/null
	test -s build/layout/$*.gds

layout-plot: layout
	$(PYTHON_EXE) layout/plot.py $(LAYOUT_CELLS)

# Crossing corners, run by hand and never by CI
# Every group runs even when the one before it missed a row, and the target
# fails at the end if any row was missed or any run failed.
# The pump's mismatch runs alone, because --samples repeats every bench of a
# call for each sample, the 10-minute loop bench included.
CROSSINGS := signoff sim crossings/crossings.toml --schematic -j 3

.PHONY: crossings
crossings: setup
	@status=0; \
	echo "crossings: ff_hot, dynamic nodes"; \
	$(CROSSINGS) divider release pfd vco_buf vco_start cp_switching boost_loops cp_buffer ctrl_buf ctrl_buf_loop ctrl_buf_replica_loop filter_ac \
	  --corner ff_hot --out build/crossings/ff_hot || status=1; \
	echo "crossings: ff_rc_high and ss_rc_low, filter and pump against the loop gain"; \
	$(CROSSINGS) filter_ac boost_loops cp_buffer ctrl_buf_loop loop \
	  --corner ff_rc_high,ss_rc_low --out build/crossings/passives || status=1; \
	echo "crossings: sf and fs, complementary pairs"; \
	$(CROSSINGS) vco_start vco_tuning vco_bands ctrl_buf ctrl_buf_loop boost_loops cp_buffer pfd \
	  --corner sf,fs --out build/crossings/skew || status=1; \
	echo "crossings: pump mismatch, 10 samples"; \
	$(CROSSINGS) cp_match --corner ff_rc_high,ss_rc_low,sf,fs --samples 10 --out build/crossings/cp_match || status=1; \
	exit $$status

clean:
	rm -rf build/signoff build/lock
