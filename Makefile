CELLS := pfd cp lpf preset vco presc cnt obuf bias win
NETLISTS := $(CELLS:%=build/netlist/%.spice)
XSCHEM_HOME := $(CURDIR)/build/xschem-home

.PHONY: all netlists lock lock-full model-full test unit signoff plots noise-plot schematic-plot crossings clean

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

# the whole core's lock at tt, then the model from the same start; the model runs even when the lock fails
FULL_DIR := build/model-full
FULL_CYCLES := 150

model-full: netlists
	python3 bench/lock_full.py $(FULL_DIR) $(FULL_CYCLES); status=$$?; \
	python3 bench/lock_full_model.py $(FULL_DIR) && exit $$status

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

# xschem's SVG in its light colours, redrawn as a PNG by doc/plots.py
schematic-plot:
	@mkdir -p build $(XSCHEM_HOME)/.xschem
	rm -f build/pfd.svg
	HOME=$(XSCHEM_HOME) xschem -q -x --rcfile xschem/xschemrc --preinit 'set dark_colorscheme 0' \
	  --svg --plotfile build/pfd.svg xschem/pfd.sch
	python3 doc/plots.py --schematic build/pfd.svg

# CROSSINGS
# The ends of the specification's ranges that the three CI corners never reach, outside CI. Every crossing runs
# before the target fails, and it fails on a run without figures or a missed row.
CROSS_BENCHES := pfdcp ring div cal win bias model
CROSS_JOBS := 4  # the model bench runs two ngspice at once
CROSSINGS := ss-cold ff-hot-low ss-rc-low ff-rc-high
CROSS_AT_ss-cold := --corner ss --at temp=-40
CROSS_AT_ff-hot-low := --corner ff --at temp=105 --at vdd=0.665
CROSS_AT_ss-rc-low := --corner ss --at res_scale=0.8 --at cap_scale=0.8
CROSS_AT_ff-rc-high := --corner ff --at res_scale=1.2 --at cap_scale=1.2

crossings: netlists
	@mkdir -p build/crossings
	@status=0; \
	$(foreach crossing,$(CROSSINGS),echo "$(crossing): signoff sim $(CROSS_AT_$(crossing))"; \
	  signoff sim signoff/pll.toml $(CROSS_BENCHES) $(CROSS_AT_$(crossing)) -j $(CROSS_JOBS) \
	    --out build/crossings/$(crossing) > build/crossings/$(crossing).log 2>&1 || status=1; \
	  cat build/crossings/$(crossing).log;) \
	exit $$status

clean:
	rm -rf build

# LOGIC
LOGIC_RTL := rtl/pll_sync.sv rtl/pll_regs.sv rtl/pll_seq.sv rtl/pll_band_search.sv rtl/pll_trim.sv \
             rtl/pll_lock_detect.sv rtl/pll_window_mon.sv rtl/pll_logic.sv
LOGIC_BENCH := tb/logic_tb_pkg.sv tb/pll_case.sv tb/logic_tb.sv

.PHONY: logic logic-build

logic:
	python3 tb/logic_bench.py

logic-build: build/logic/logic_tb build/logic/reset.vvp

# The C++ is built at -O0 because its compile, not the cases, sets the bench's CPU time.
build/logic/logic_tb: $(LOGIC_BENCH) tb/apb_tasks.svh $(LOGIC_RTL) rtl/pll_top.sv model/pll_core.sv
	@mkdir -p build/logic
	verilator --binary --timing --assert -Wno-fatal -Wno-lint -Wno-style --timescale 1ps/1fs --build-jobs 2 \
	  --top-module logic_tb -Itb --Mdir build/logic/obj -o ../logic_tb -MAKEFLAGS "OPT_FAST=-O0 OPT_SLOW=-O0 OPT_GLOBAL=-O0" \
	  $(LOGIC_BENCH) model/pll_core.sv $(LOGIC_RTL) rtl/pll_top.sv

build/logic/reset.vvp: tb/reset_tb.sv $(LOGIC_RTL)
	@mkdir -p build/logic
	iverilog -g2012 -o $@ tb/reset_tb.sv $(LOGIC_RTL)
