PYTHON ?= python3
JOBS ?= 4
CONFIGS := $(wildcard signoff/*.toml)
CONFIG := signoff/fulnar.toml
BENCHES := function sparam noise twotone model step package blocker overload modechange detector loop rtl
CELLS := fulnar_core fulnar_step coil
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all netlist layout picture rules test pytest signoff typical corners crossings mismatch detector-mismatch detector-leads sizing clean
.PHONY: rtl
.PHONY: sweep psrr model-curve compression intermod

all: netlist

# TOOLS
# The tools are checked, and the Python packages that the tests import installed only where missing
TOOLS := ngspice xschem magic klayout signoff iverilog
PYTHON_PACKAGES := numpy pytest klayout

.PHONY: tools
tools:
	@for tool in $(TOOLS); do command -v $$tool > /dev/null || { echo "tools: $$tool is not on PATH"; exit 1; }; done
	@test -d "$(PDK_ROOT)/ihp-sg13g2" || { echo "tools: no IHP SG13G2 kit at PDK_ROOT/ihp-sg13g2 ($(PDK_ROOT)/ihp-sg13g2)"; exit 1; }
	@for package in $(PYTHON_PACKAGES); do \
	  $(PYTHON) -c "import $$package" 2> /dev/null || $(PYTHON) -m pip install $$package || exit 1; \
	done

# NETLISTS FROM XSCHEM
netlist: $(NETLISTS) rtl

build/netlist/%.spice: xschem/%.sch xschem/%.sym xschem/netlist.sh
	@mkdir -p $(@D)
	xschem/netlist.sh $* $@

# CONTROLLER FOR D_COSIM
RTL_MODEL := build/rtl/fulnar_ctrl_cosim.vvp

rtl: $(RTL_MODEL)

$(RTL_MODEL): rtl/fulnar_ctrl_cosim.sv rtl/fulnar_ctrl.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ -s fulnar_ctrl_cosim $^

# LAYOUT OF THE CORE
KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT := build/layout/fulnar_core.gds

layout: $(LAYOUT)

# The transistors come from the kit's PCell, the rest from Magic; Magic leaves EXTBlock off the rppd resistors
$(LAYOUT): layout/fulnar_core.tcl layout/npn13g2.py layout/extblock.py
	@mkdir -p $(@D)
	rm -f $@ $(@D)/*.mag
	KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -rd out=$(@D) -r layout/npn13g2.py
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/fulnar_core.tcl > magic.log 2>&1 < /dev/null \
	  || { tail -n 20 magic.log; exit 1; }
	@! grep -i '^Error' $(@D)/magic.log && grep -q 'Generating output for cell fulnar_core' $(@D)/magic.log \
	  || { echo "Magic failed or wrote no fulnar_core; see $(@D)/magic.log"; exit 1; }
	klayout -zz -rd gds=$@ -r layout/extblock.py

picture: $(LAYOUT)
	klayout -zz -rd gds=$(LAYOUT) -rd png=doc/fulnar_core_layout.png -r layout/picture.py

# TESTS AND SIGN-OFF
# The unit tests and both sign-off runs go side by side, each printed whole when it ends, so that
# the machine's cores stay busy through the last runs of the longest. -k lets every part finish.
test: tools
	$(MAKE) -k -j 4 --output-sync=target pytest rules signoff

pytest: netlist
	$(PYTHON) -m pytest -q

# Latch-up ties and wide-line space, measured by the project's own script
rules: $(LAYOUT)
	$(PYTHON) layout/rules.py $(LAYOUT) --top fulnar_core --strict

SIGNOFF_RUNS := $(patsubst signoff/%.toml,signoff-%,$(filter-out %.limits.toml,$(CONFIGS)))
.PHONY: $(SIGNOFF_RUNS)

signoff: $(SIGNOFF_RUNS)

$(SIGNOFF_RUNS): signoff-%: netlist layout
	signoff run signoff/$*.toml

# BENCHES AT ONE CORNER
# A missed row is marked in the table, and only a bench that cannot run fails the target
typical: tools netlist layout
	@$(PYTHON) -m fulnar.typical $(CONFIG) $(BENCHES) --corner tt

# Outside CI: every bench at every corner, for the design notes
corners: netlist layout
	@for corner in slow_cold slow_hot fast_cold fast_hot; do \
	  for bench in $(BENCHES); do signoff sim $(CONFIG) $$bench --corner $$corner || exit 1; done; \
	done

# Outside CI: every bench at the crossings of process, passives and supply
CROSSINGS := fast_hot_low slow_hot_high hbt_slow_passive_fast_cold hbt_slow_passive_fast_hot \
  hbt_fast_passive_slow_cold hbt_fast_passive_slow_hot mos_sf_cold
crossings: netlist layout
	@mkdir -p build/crossings
	@for corner in $(CROSSINGS); do for bench in $(BENCHES); do echo $$corner $$bench; done; done | \
	  xargs -P $(JOBS) -n 2 sh -c 'signoff sim benches/crossings.toml $$1 --corner $$0 --samples 0 \
	    --out build/crossings/$$0.$$1 > build/crossings/$$0.$$1.txt 2>&1; echo "$$0 $$1 exit $$?"'
	@for corner in $(CROSSINGS); do for bench in $(BENCHES); do head -n 1 build/crossings/$$corner.$$bench.txt; done; done

# Outside CI: 200 fixed-seed mismatch samples of the function bench at tt
mismatch: netlist layout
	@mkdir -p build/mismatch
	signoff sim $(CONFIG) function --corner tt --samples 200 -j $(JOBS) --out build/mismatch/function | tee build/mismatch/function.txt

# Outside CI: 200 fixed-seed mismatch samples of the detector bench at fast_cold
detector-mismatch: netlist layout
	@mkdir -p build/mismatch
	signoff sim $(CONFIG) detector --corner fast_cold --samples 200 -j $(JOBS) --out build/mismatch/detector | tee build/mismatch/detector.txt

# Outside CI: the detector bench at fast_cold with the package's leads on every supply and ground
detector-leads: netlist layout
	@mkdir -p build/leads
	signoff sim $(CONFIG) detector --corner fast_cold --samples 0 --at leads=1 --out build/leads/detector | tee build/leads/detector.txt

# LINEARITY RECORDS
# Outside CI: each input power is a run of its own, two at a time, and each corner a record in doc/data
LINEARITY_JOBS ?= 2
LINEARITY_CORNERS := tt fast_hot
COMPRESSION_POINTS := -40 -38 -36 -34 -32 -30 -28 -26 -24 -22 -20 -19 -18 -17 -16 -15 -14 -13 -12 \
  -11 -10 -9 -8 -7 -6 -5 -4 -3
INTERMOD_POINTS := -45 -44 -43 -42 -41 -40 -39 -38 -37 -36 -35 -34 -33 -32 -31 -30 -29 -28 -27 -26 -25

# One run of bench $(1) for each corner and each input power of $(2), its output and exit status in a .txt beside it
define linearity_sweep
@rm -rf build/$(1)
@for corner in $(LINEARITY_CORNERS); do mkdir -p build/$(1)/$$corner; for pin in $(2); do echo $$corner $$pin; done; done | \
  xargs -P $(LINEARITY_JOBS) -n 2 sh -c 'start=$$(date +%s); \
    signoff sim benches/linearity.toml $(1) --corner $$0 --samples 0 --at pin_dbm=$$1 --out build/$(1)/$$0/$$1 \
      > build/$(1)/$$0/$$1.txt 2>&1; status=$$?; \
    echo "exit $$status" >> build/$(1)/$$0/$$1.txt; echo "$(1) $$0 $$1 dBm exit $$status, $$(( $$(date +%s) - start )) s"'
endef

compression: netlist layout
	$(call linearity_sweep,compression,$(COMPRESSION_POINTS))
	@status=0; for corner in $(LINEARITY_CORNERS); do \
	  $(PYTHON) -m fulnar.linearity compression --corner $$corner --runs build/compression/$$corner \
	    --points $(COMPRESSION_POINTS) --out doc/data/compression_$$corner.csv || status=1; \
	done; exit $$status

# The two-tone bench at the same corners gives its single-point IIP3 for comparison
intermod: netlist layout
	$(call linearity_sweep,intermod,$(INTERMOD_POINTS))
	@for corner in $(LINEARITY_CORNERS); do echo $$corner; done | \
	  xargs -P $(LINEARITY_JOBS) -n 1 sh -c 'signoff sim $(CONFIG) twotone --corner $$0 --samples 0 \
	    --out build/intermod/$$0/twotone > build/intermod/$$0/twotone.txt 2>&1; status=$$?; \
	    echo "exit $$status" >> build/intermod/$$0/twotone.txt; echo "twotone $$0 exit $$status"'
	@status=0; for corner in $(LINEARITY_CORNERS); do \
	  $(PYTHON) -m fulnar.linearity intermod --corner $$corner --runs build/intermod/$$corner \
	    --points $(INTERMOD_POINTS) --twotone build/intermod/$$corner/twotone \
	    --out doc/data/intermod_$$corner.csv || status=1; \
	done; exit $$status

sizing:
	$(PYTHON) -m fulnar.sizing

clean:
	rm -rf build

# Outside CI: small-signal records in doc/data, two runs at a time
RECORD_JOBS ?= 2
SWEEP_CORNERS := tt slow_hot fast_cold
SWEEP_BENCHES := sweep sweep_noise spot_sparam spot_noise
PSRR_CORNERS := tt slow_cold slow_hot fast_cold fast_hot

# Each run leaves signoff's output in CORNER.BENCH.txt and its exit status in CORNER.BENCH.exit for the collector
define record_runs
	@rm -rf build/$(1) && mkdir -p build/$(1)
	@for corner in $(2); do for bench in $(3); do echo $$corner $$bench; done; done | \
	  xargs -P $(RECORD_JOBS) -n 2 sh -c 'signoff sim benches/smallsignal.toml $$1 --corner $$0 --samples 0 \
	    --out build/$(1)/$$0.$$1 > build/$(1)/$$0.$$1.txt 2>&1; status=$$?; echo $$status > build/$(1)/$$0.$$1.exit; \
	    echo "$$0 $$1 exit $$status"'
endef

sweep: netlist layout
	$(call record_runs,sweep,$(SWEEP_CORNERS),$(SWEEP_BENCHES))
	$(PYTHON) -m fulnar.sweep record build/sweep doc/data

psrr: netlist layout
	$(call record_runs,psrr,$(PSRR_CORNERS),psrr)
	$(PYTHON) -m fulnar.psrr record build/psrr doc/data

# Outside CI: the model's NFmin and NF against Q1's current, beside the sizing bench's points
model-curve: netlist layout
	@rm -rf build/model-curve && mkdir -p build/model-curve
	$(PYTHON) -m fulnar.sizing > build/model-curve/sizing.txt
	-signoff sim $(CONFIG) model --corner tt --samples 0 --out build/model-curve/model > build/model-curve/model.txt 2>&1; \
	  echo $$? > build/model-curve/model.exit
	$(PYTHON) -m fulnar.modelcurve --sizing build/sizing/sizing.csv --exit build/model-curve/model.exit \
	  --inputs build/model-curve/model/spec/model/tt/model_inputs.json --out doc/data

# Outside CI: the datasheet's pictures and tables from what the sign-off runs and the records left; runs no simulation
.PHONY: datasheet
datasheet:
	$(PYTHON) -m fulnar.datasheet
