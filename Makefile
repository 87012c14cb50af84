PYTHON ?= python3
CELLS := $(sort $(wildcard cells/*.sch))
NETLISTS := $(patsubst cells/%.sch,netlist/%.spice,$(CELLS))

.PHONY: all netlists channel clean

all: netlists channel

netlists: $(NETLISTS)

netlist/%.spice: cells/%.sch tools/netlist.py xschemrc $(wildcard cells/sym/*.sym) $(wildcard cells/%.sym)
	$(PYTHON) tools/netlist.py netlist $<

clean:
	rm -rf build
