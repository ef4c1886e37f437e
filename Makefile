CELLS     := lnta capbank mixer ota detector strongarm bias
XSCHEMRC  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
NETLISTS  := $(CELLS:%=build/xschem/%.spice)
COSIM     := build/cosim/cal_cosim.so build/cosim/frontend_cosim.so
CONFIG    := signoff/frontend.toml
PYTHON    ?= python3

.PHONY: all netlist cosim typ corners test signoff layout pex model mc cal datasheet clean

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

typ: all
	signoff sim $(CONFIG) frontend --corner tt

corners: all
	for corner in tt slow slow_cold fast; do signoff sim $(CONFIG) frontend --corner $$corner || exit 1; done

test: all
	$(PYTHON) -m pytest -q tests
	@status=0; signoff run $(CONFIG) || status=$$?; \
	    echo "open items (signoff/pending):"; cat signoff/pending; exit $$status

signoff: all
	signoff run $(CONFIG)

layout pex:
	@echo "make $@: the core is not drawn yet (listed in signoff/pending)"; exit 1

model mc cal datasheet:
	@echo "make $@: the model is not built yet (listed in signoff/pending)"; exit 1

clean:
	rm -rf build
