PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := tg intcap ota adder ncbuf comp clkgen bias
NETLISTS := $(patsubst %,build/%.spice,$(CELLS))

.PHONY: all netlists logic clean

all: netlists logic

netlists: $(NETLISTS)

logic: build/neptic_ctrl.vvp

build/neptic_ctrl.vvp: rtl/neptic_ctrl.sv
	@mkdir -p build
	iverilog -g2012 -Wall -o $@ $<

# xschem needs its own folder in HOME, and memory undo when many start at once
build/%.spice: cells/%.sch
	@mkdir -p build $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  --netlist_path build -N $*.spice $<
	@test -s $@

clean:
	rm -rf build
