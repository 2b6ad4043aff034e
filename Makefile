CELLS := pfd cp lpf preset vco presc cnt obuf bias win
NETLISTS := $(CELLS:%=build/netlist/%.spice)
XSCHEM_HOME := $(CURDIR)/build/xschem-home

.PHONY: all netlists lock lock-full test unit signoff plots noise-plot clean

all: netlists lock

netlists: $(NETLISTS)

# xschem exits 1 without a netlist where HOME has no .xschem folder
build/netlist/%.spice: xschem/%.sch xschem/sym/*.sym xschem/xschemrc
	@mkdir -p build/netlist $(XSCHEM_HOME)/.xschem
	HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile xschem/xschemrc -o build/netlist $<
	@test -s $@

lock: netlists
	signoff sim signoff/pll.toml loop --corner tt

lock-full: netlists
	python3 bench/lock_full.py build/lock-full

unit:
	python3 -m pytest -q tests

signoff: netlists
	signoff run signoff/pll.toml -j $$(nproc)

test: netlists unit
	signoff run signoff/pll.toml -j $$(nproc); status=$$?; \
	echo "PENDING (signoff/pending)"; cat signoff/pending; exit $$status

# the lock plot reads the settling run that `make lock` leaves
plots: netlists
	test -f build/signoff/pll.sim.loop/spec/loop/tt/settle.dat || $(MAKE) lock
	python3 doc/plots.py build/signoff/pll.sim.loop/spec/loop/tt/settle.dat

# the estimate at tt writes the curves that the plot reads
noise-plot: netlists
	python3 bench/noise.py tt build/noise/tt
	python3 doc/plots.py --noise build/noise/tt/phase_noise.dat

clean:
	rm -rf build
