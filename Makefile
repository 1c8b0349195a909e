# Botlock build and sign-off

SHELL := /bin/bash
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(addprefix build/xschem/,$(addsuffix .spice,$(CELLS)))
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

BEHAVIOURAL := ring,tuning,selpulse,edgex,dcdl,bbpd,phbuf

.PHONY: all netlist rtl cosim-smoke test logic loop loop-behav crossings tuning-noise plots layout layout-factor signoff clean

all: netlist rtl

# Netlist the leaf cells
netlist: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o build/xschem -N $*.spice $< > build/xschem/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no subcircuit"; exit 1; }

# Build the logic for d_cosim
rtl: build/cosim/loop_cosim.vvp

build/cosim/loop_cosim.vvp: cosim/loop_cosim.sv $(wildcard rtl/*.sv) cosim/build.sh
	sh cosim/build.sh

# Run the logic inside ngspice for ten cycles
cosim-smoke: rtl
	ngspice -b benches/cosim_smoke.sp

# Run the measurement and logic tests
test: rtl
	python3 -m pytest -q tests

# Run the logic bench in Verilator around the analog model
logic:
	python3 benches/logic.py

# Run the transistor loop at tt
loop: all
	signoff sim signoff/botlock.toml loop --corner tt

# Close the loop on behavioural views (BEHAVIOURAL lists them)
loop-behav: all
	python3 benches/loop.py --corner tt --behavioural $(BEHAVIOURAL)

# Count the DCDL's edges at the crossings of the supply, temperature and passive ranges
CROSSINGS := ss_cold ff_hot_low_vdd ss_cold_low_rc ss_hot_low_rc ff_cold_high_rc ff_hot_high_rc
crossings: netlist
	@for crossing in $(CROSSINGS); do \
	  python3 benches/dcdl.py --corner $$crossing --edges 2>&1 | sed "s/^/$$crossing: /" || exit 1; \
	done

# Tabulate the tuning current's noise at each corner for the logic bench's noise runs
tuning-noise: netlist
	python3 benches/tuning_noise.py

# Draw the tuning curves and the lock transient at tt
# The tuning bench runs again with five codes a band; the lock plot reads the
# last loop run at tt.
plots: all
	BOTLOCK_TUNING_POINTS=5 signoff sim signoff/botlock.toml tuning --corner tt
	python3 doc/plots.py --tuning build/signoff/botlock.sim.tuning/spec/tuning/tt/command.log \
	  --loop build/signoff/botlock.sim.loop/spec/loop/tt

# Draw the ring stage and extract its capacitance
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout: build/layout/ring_slice.spice

build/layout/ring_slice.spice: layout/ring.tcl
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/ring.tcl < /dev/null > build/layout.log 2>&1 || \
	  { cat build/layout.log; exit 1; }
	@grep -q '^\.subckt ring_slice ' $@ || { echo "extraction of ring_slice has no subcircuit"; exit 1; }

# Run the drawn stage's ring against the schematic's at ss, -40 and 125 C
layout-factor: netlist layout
	python3 layout/factor.py

# Sign off every configuration
signoff: all
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

clean:
	rm -rf build
