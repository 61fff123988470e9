PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := tg intcap ota adder ncbuf comp clkgen bias
NETLISTS := $(patsubst %,build/%.spice,$(CELLS))
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN := ota intcap
LAYOUTS := $(patsubst %,build/layout/%.gds,$(DRAWN))

.PHONY: all netlists layout logic model unit convert blocks crossings test clean

all: netlists layout logic model

netlists: $(NETLISTS)

layout: $(LAYOUTS)

logic: build/neptic_ctrl.vvp

build/neptic_ctrl.vvp: rtl/neptic_ctrl.sv
	@mkdir -p build
	iverilog -g2012 -Wall -o $@ $<

model: build/model/neptic_model

# the control RTL is clean in Icarus -Wall; Verilator flags its mixed widths
build/model/neptic_model: rtl/neptic_ctrl.sv model/neptic_model.sv model/neptic_main.cpp
	@mkdir -p build/model
	verilator --cc --exe --build -j 2 -O3 -Wno-WIDTHEXPAND -Wno-WIDTHTRUNC \
	  -MAKEFLAGS "OPT_FAST=-O2 OPT_SLOW=-O1 OPT_GLOBAL=-O2" \
	  --top-module neptic_model -Mdir build/model -o neptic_model $^

# xschem needs its own folder in HOME, and memory undo when many start at once
build/%.spice: cells/%.sch
	@mkdir -p build $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  --netlist_path build -N $*.spice $<
	@test -s $@

# each script draws its cell and writes CELL.gds into the folder it runs in
build/layout/%.gds: layout/%.tcl layout/common.tcl
	@mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< < /dev/null > $*.log 2>&1
	@test -s $@

unit:
	python3 -m pytest -q tests

# three 128-cycle conversions at the typical corner, whole circuit with its logic
convert: all
	signoff sim signoff/neptic.toml conv128 --corner tt

# block benches that hold no locked row, at the three corners
BLOCK_BENCHES := tg adder_g ncbuf comp clkgen resid
blocks: all
	@for bench in $(BLOCK_BENCHES); do for corner in tt ss_cold ff_hot; do \
	  signoff sim signoff/neptic.toml $$bench --corner $$corner --out build/blocks/$$bench.$$corner || exit 1; \
	done; done

# block benches at the corners beyond the sign-off's; writes doc/crossings.rst
crossings: all
	python3 tools/crossings.py

# the offsets deck on the 10 mismatch samples, CHOP low and high; writes doc/offsets.rst
.PHONY: offsets gate-cm
OFFSET_JOBS ?= 2
offsets: all
	python3 tools/offsets.py -j $(OFFSET_JOBS)

# conv128 at ss_cold and ff_hot; writes the comparator-gate common mode to doc/gate_cm.rst
gate-cm: all
	python3 tools/gate_cm.py

# everything CI runs: build, unit tests, then sign-off of every configuration
test: all unit
	@status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  signoff run $$config || status=1; \
	done; \
	echo "signoff/pending:"; cat signoff/pending; \
	exit $$status

clean:
	rm -rf build
