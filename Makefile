PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIG := signoff/fulnar.toml
BENCHES := function sparam noise twotone
CELLS := fulnar_core coil
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all netlist test pytest signoff typical corners sizing clean

all: netlist

# NETLISTS FROM XSCHEM
netlist: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch xschem/%.sym xschem/netlist.sh
	@mkdir -p $(@D)
	xschem/netlist.sh $* $@

# TESTS AND SIGN-OFF
test: pytest signoff

pytest: netlist
	$(PYTHON) -m pytest -q

signoff: netlist
	@status=0; for config in $(filter-out %.limits.toml,$(CONFIGS)); do \
	  signoff run $$config || status=1; \
	done; exit $$status

# BENCHES AT ONE CORNER
typical: netlist
	@for bench in $(BENCHES); do signoff sim $(CONFIG) $$bench --corner tt || exit 1; done
	@echo
	@head -n 2 build/signoff/fulnar.sim.function/spec/table.md
	@for bench in $(BENCHES); do tail -n +3 build/signoff/fulnar.sim.$$bench/spec/table.md; done

# Outside CI: every bench at every corner, for the design notes
corners: netlist
	@for corner in slow_cold slow_hot fast_cold fast_hot; do \
	  for bench in $(BENCHES); do signoff sim $(CONFIG) $$bench --corner $$corner || exit 1; done; \
	done

sizing:
	$(PYTHON) -m fulnar.sizing

clean:
	rm -rf build
