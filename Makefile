CELLS     := lnta capbank mixer ota detector strongarm bias
XSCHEMRC  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
NETLISTS  := $(CELLS:%=build/xschem/%.spice)
COSIM     := build/cosim/cal_cosim.so build/cosim/frontend_cosim.so
CONFIG    := signoff/frontend.toml
PYTHON    ?= python3
KLAYOUT_PYTHON ?= $(PYTHON_EXE)
MAGICRC   := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_TOP ?= core

.PHONY: all netlist cosim typ corners test frontend-mc detlatch-mc crossings signoff layout lvs-netlist pex pex-merged layout-png model mc cal datasheet clean

all: netlist cosim

netlist: $(NETLISTS)

build/xschem/%.spice: design/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	    -o build/xschem -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no subcircuit"; rm -f $@; exit 1; }

cosim: $(COSIM)

# vlnggen takes the library name from a '.v' argument only, so a '.sv' build is
# named '.so'; each library is built in its own folder and renamed
build/cosim/cal_cosim.so: rtl/cal_search.sv rtl/cal_cosim.sv
	@mkdir -p build/cosim/cal
	cd build/cosim/cal && rm -rf _obj_dir .so && \
	    ngspice -b vlnggen ../../../rtl/cal_cosim.sv ../../../rtl/cal_search.sv > vlnggen.log 2>&1
	mv build/cosim/cal/.so $@

build/cosim/frontend_cosim.so: rtl/cal_search.sv benches/frontend_cosim.sv
	@mkdir -p build/cosim/frontend
	cd build/cosim/frontend && rm -rf _obj_dir .so && \
	    ngspice -b vlnggen ../../../benches/frontend_cosim.sv ../../../rtl/cal_search.sv > vlnggen.log 2>&1
	mv build/cosim/frontend/.so $@

typ: all pex-merged
	signoff sim $(CONFIG) frontend --corner tt

corners: all pex-merged
	for corner in tt slow slow_cold fast; do signoff sim $(CONFIG) frontend --corner $$corner || exit 1; done

# both configurations run at once; the core's log is printed after the front end's
test: all layout lvs-netlist pex-merged
	$(PYTHON) -m pytest -q tests
	@status=0; \
	    signoff run signoff/core.toml > build/core_signoff.log 2>&1 & core=$$!; \
	    signoff run $(CONFIG) || status=$$?; \
	    wait $$core || status=$$?; \
	    cat build/core_signoff.log; \
	    echo "open items (signoff/pending):"; cat signoff/pending; exit $$status

# outside CI: the whole circuit over three mismatch samples at slow, and the block benches at the crossings
# the mismatch runs take the core's schematic, because a merged group of the extracted core shares one draw
frontend-mc: all pex-merged
	signoff sim benches/frontend_mc.toml frontend --schematic --corner slow --samples 3 --out build/signoff/frontend_mc

detlatch-mc: all pex-merged
	signoff sim benches/detlatch_mc.toml detlatch --schematic --corner slow --samples 20 --out build/signoff/detlatch_mc

CROSSING_BENCHES := notch capbank carry caltone lnta_noise loops mixer_ron latch
crossings: all
	signoff sim benches/crossings.toml $(CROSSING_BENCHES) --samples 0 \
	    --corner fast_hot_low,slow_passives_low,fast_passives_high --out build/signoff/crossings

signoff: all pex-merged
	signoff run $(CONFIG)

layout: build/layout/$(LAYOUT_TOP).gds

# the drawing script prints the branch routes' resistance into the log
build/layout/%.gds: layout/core.tcl tools/extblock.py
	@mkdir -p build/layout
	CORE_TOP=$* CORE_OUT=build/layout magic -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl > build/layout/$*.log 2>&1
	@test -s $@ || { echo "magic wrote no $@ (build/layout/$*.log)"; exit 1; }
	$(KLAYOUT_PYTHON) tools/extblock.py $@
	@grep "branch_route_ohm" build/layout/$*.log || true

# netlists for LVS: the estimated wire loads are left out, since the layout has its own
lvs-netlist: $(CELLS:%=build/lvs/%.spice)

build/lvs/%.spice: build/xschem/%.spice
	@mkdir -p build/lvs
	grep -v ' cparasitic ' $< > $@

pex: build/layout/core.gds $(CELLS:%=build/lvs/%.spice) netlist
	signoff extract signoff/core.toml core

# the whole-circuit benches simulate the extraction with its parallel fingers and MIM units merged
pex-merged: pex
	$(PYTHON) tools/merge_parallel.py build/extracted/core.spice build/extracted/core_merged.spice

layout-png: build/layout/core.gds
	$(KLAYOUT_PYTHON) tools/layout_png.py build/layout/core.gds doc/core_layout.png 600

model mc cal datasheet:
	@echo "make $@: the model is not built yet (listed in signoff/pending)"; exit 1

clean:
	rm -rf build
