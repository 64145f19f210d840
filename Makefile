# ══════════════════════════════════════════════════════════════════════════
# Makefile
# Build rules for the ALC
# ══════════════════════════════════════════════════════════════════════════
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS    := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(addprefix build/cells/,$(addsuffix .spice,$(CELLS)))

RTL      := $(wildcard rtl/*.sv)

.PHONY: all cells logic test convert clean

all: cells logic

cells: $(NETLISTS)

# xschem needs its own folder under HOME even in batch mode
build/cells/%.spice: cells/%.sch
	@mkdir -p build/cells $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o build/cells -N $*.spice $< > build/cells/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || (echo "netlist of $* has no .subckt line"; exit 1)

# the chip bench runs the control in ngspice's d_cosim through Icarus
logic: build/rtl/chip_logic.vvp

build/rtl/chip_logic.vvp: $(RTL) benches/chip_logic.sv
	@mkdir -p build/rtl
	iverilog -g2012 -s chip_logic -o $@ $(RTL) benches/chip_logic.sv

test:
	python3 -m pytest -q tests

clean:
	rm -rf build

# one conversion of the whole circuit from reset at tt, both chip inputs
convert: cells logic
	signoff sim signoff/alc.toml chip --corner tt
