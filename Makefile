# python packages go into a virtual environment under build/, which every recipe finds first on PATH
HOST_PYTHON := $(shell command -v python3)
VENV := build/venv
VENV_READY := $(VENV)/ready
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
PYTHON := python3
CELLS := $(sort $(wildcard cells/*.sch))
BUILT := $(patsubst cells/%.sch,build/netlist/%.spice,$(CELLS)) build/channel.spice

.PHONY: all venv views update test lane lane14 flow retimer wire2x drift-grid delay-settled clkbuf-pulse sigma-fit deck clean

# generated views are built under build/ and committed by `make update`;
# sign-off compares the committed ones with a fresh build
all: views

venv: $(VENV_READY)

$(VENV_READY): requirements.txt
	test -x $(VENV)/bin/python3 || $(HOST_PYTHON) -m venv $(VENV)
	$(VENV)/bin/python3 -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

views: $(BUILT)

build/netlist/%.spice: cells/%.sch tools/netlist.py xschemrc $(wildcard cells/sym/*.sym) | $(VENV_READY)
	$(PYTHON) tools/netlist.py build/netlist $<

build/netlist/slicer.spice: cells/slicer.sym

build/channel.spice: petrel/channel.py | $(VENV_READY)
	mkdir -p build
	$(PYTHON) -m petrel.channel $@

update: views
	cp build/netlist/*.spice netlist/
	cp build/channel.spice spice/channel.spice

test: all
	bash tests/run.sh

retimer:
	bash tb/run_retimer.sh

# both logic blocks through the asap7 flow, with the routed pictures for the datasheet
flow: | $(VENV_READY)
	bash flow/run.sh build/flow
	$(PYTHON) flow/picture.py build/flow doc petrel_tx petrel_rx

lane: views
	$(PYTHON) benches/lane.py --corner tt_25c --plot doc/eye_typical.png

# the lane at 14 Gb/s for the stretch row prbs_14g, at tt_25c only and outside CI, because sign-off
# runs every [[bench]] at every corner; the bench's figures and its failure, if any, go into doc/lane14.md
LANE14_DIR ?= build/lane14

lane14: views
	rm -rf $(LANE14_DIR) && mkdir -p $(LANE14_DIR)
	git rev-parse --short HEAD > $(LANE14_DIR)/source
	git status --porcelain --untracked-files=no | grep -q . && echo "with local changes" >> $(LANE14_DIR)/source || true
	/usr/bin/time -o $(LANE14_DIR)/time.txt -f "%e %U %S" env PETREL_RATE_GBPS=14 $(PYTHON) benches/lane.py \
		--corner tt_25c --name lane14 --out $(LANE14_DIR)/bench > $(LANE14_DIR)/figures.txt \
		2> $(LANE14_DIR)/errors.txt; echo $$? > $(LANE14_DIR)/status
	$(PYTHON) tools/lane14_record.py --run $(LANE14_DIR) --command "make lane14" --out doc/lane14.md

# a bench's deck with its include files, to run by hand: make deck BENCH=tx CORNER=ss_125c,
# then ngspice -b NAME.cir in that folder
DECK_DIR ?= build/decks/$(BENCH)$(if $(CORNER),_$(CORNER))

deck: views
	$(PYTHON) benches/$(BENCH).py --write-only $(if $(CORNER),--corner $(CORNER)) --out $(DECK_DIR)

# layout study: every estimated wire load doubled, beside the run at the estimate that
# `signoff run signoff/petrel.toml` leaves in build/signoff/petrel; a failing study run is
# still tabulated, so its sign-off status is ignored here and shown in the table
# WIRE2X_CORNERS=ss_125c runs the benches of the table at those corners only (signoff sim, its
# printed rows kept in signoff.log), beside a whole sign-off run at the estimate
WIRE2X_CORNERS ?=
WIRE2X_BENCHES ?= lane model delay duty slicer tx divider

wire2x: views
ifeq ($(WIRE2X_CORNERS),)
	-signoff run signoff/petrel.toml -D wire_scale=2 --out build/signoff/petrel-wire2x
	$(PYTHON) tools/wire_table.py --base build/signoff/petrel --doubled build/signoff/petrel-wire2x --out doc/wire2x.md
else
	-signoff sim signoff/petrel.toml $(WIRE2X_BENCHES) -D wire_scale=2 --corner $(WIRE2X_CORNERS) \
		--out build/signoff/petrel-wire2x > build/signoff-wire2x.log 2>&1
	cp build/signoff-wire2x.log build/signoff/petrel-wire2x/signoff.log
	$(PYTHON) tools/wire_table.py --base build/signoff/petrel --doubled build/signoff/petrel-wire2x \
		--corners $(WIRE2X_CORNERS) --command "make wire2x WIRE2X_CORNERS=$(WIRE2X_CORNERS)" --out doc/wire2x.md
endif

# drift study outside CI: every wake of the drift bench's grid form, tabulated in doc/drift_grid.md
DRIFT_CORNERS ?= tt_25c,ss_125c,ff_m40c
DRIFT_DIR ?= build/drift-grid

drift-grid: views
	-signoff sim signoff/petrel.toml drift -D drift_form=grid --corner $(DRIFT_CORNERS) --out $(DRIFT_DIR)
	$(PYTHON) tools/drift_table.py --run $(DRIFT_DIR) --corners $(DRIFT_CORNERS) --out doc/drift_grid.md

# delay sweep against codes started settled, outside CI: make delay-settled CORNER=ss_125c, with
# SETTLED_CODES=4,8 for some codes only, and SWEEP=path/delay_codes.csv SWEEP_RUN="delay bench, ss_125c,
# date" to compare with a delay run's codes rather than run the sweep again; PETREL_JOBS runs at once
SETTLED_DIR ?= build/delay-settled/$(or $(CORNER),tt_25c)

delay-settled: views
	$(PYTHON) benches/delay.py --settled --corner $(or $(CORNER),tt_25c) --out $(SETTLED_DIR) \
		$(if $(SETTLED_CODES),--codes $(SETTLED_CODES)) $(if $(SWEEP),--sweep $(SWEEP) --sweep-run "$(SWEEP_RUN)") \
		--table doc/delay_settled.md

# single spine pulses through lane_clkbuf, for the spine_pulse row's bound
clkbuf-pulse: views
	$(PYTHON) benches/delay.py --pulse --corner $(or $(CORNER),ss_125c) --out build/clkbuf-pulse/$(or $(CORNER),ss_125c)

# per-fin threshold sigma, outside CI: the slicer's raw offset at tt_25c over SIGMA_COUNT seeds from
# 1001, which no row judges, at the trial SIGMA_TRIAL (V, else the committed value), then the same
# from each transistor's offset sensitivity; PETREL_JOBS runs at once
SIGMA_COUNT ?= 400
SIGMA_DIR ?= build/sigma-fit

sigma-fit: views
	$(PYTHON) tools/sigma_fit.py --seeds 1001-$$((1000 + $(SIGMA_COUNT))) $(if $(SIGMA_TRIAL),--sigma-fin $(SIGMA_TRIAL)) \
		--out $(SIGMA_DIR)
	$(PYTHON) tools/sigma_fit.py --sensitivity $(if $(SIGMA_TRIAL),--sigma-fin $(SIGMA_TRIAL)) --out $(SIGMA_DIR)

clean:
	rm -rf build
