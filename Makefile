PYTHON ?= python3
JOBS ?= 4
CONFIGS := $(wildcard signoff/*.toml)
CONFIG := signoff/fulnar.toml
BENCHES := function sparam noise twotone
CELLS := fulnar_core coil
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all netlist test pytest signoff typical corners crossings mismatch sizing clean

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

# Outside CI: every bench at the crossings of process, passives and supply
CROSSINGS := fast_hot_low slow_hot_high hbt_slow_passive_fast_cold hbt_slow_passive_fast_hot \
  hbt_fast_passive_slow_cold hbt_fast_passive_slow_hot
crossings: netlist
	@mkdir -p build/crossings
	@for corner in $(CROSSINGS); do for bench in $(BENCHES); do echo $$corner $$bench; done; done | \
	  xargs -P $(JOBS) -n 2 sh -c 'signoff sim benches/crossings.toml $$1 --corner $$0 --samples 0 \
	    --out build/crossings/$$0.$$1 > build/crossings/$$0.$$1.txt 2>&1; echo "$$0 $$1 exit $$?"'
	@for corner in $(CROSSINGS); do for bench in $(BENCHES); do head -n 1 build/crossings/$$corner.$$bench.txt; done; done

# Outside CI: 200 fixed-seed mismatch samples of the function bench at tt
mismatch: netlist
	@mkdir -p build/mismatch
	signoff sim $(CONFIG) function --corner tt --samples 200 -j $(JOBS) --out build/mismatch/function | tee build/mismatch/function.txt

sizing:
	$(PYTHON) -m fulnar.sizing

clean:
	rm -rf build
