# ══════════════════════════════════════════════════════════════════════════
# Makefile
# Build rules for the ALC
# ══════════════════════════════════════════════════════════════════════════
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CELLS    := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(addprefix build/cells/,$(addsuffix .spice,$(CELLS)))

RTL      := $(wildcard rtl/*.sv)

.PHONY: all cells logic layout test convert convert_model clean settling crossings

all: cells logic layout

cells: $(NETLISTS)

# xschem needs its own folder under HOME even in batch mode
build/cells/%.spice: cells/%.sch
	@mkdir -p build/cells $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o build/cells -N $*.spice $< > build/cells/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || (echo "netlist of $* has no .subckt line"; exit 1)

# drawn cells, each by its own script. Magic exits 0 after a script error,
# so the GDS is removed first and a missing one fails the target
DRAWN    := mirror_array comparator one_shot reset_switch ramp_cap bias \
            input_switch select_driver
LAYOUTS  := $(addprefix build/layout/,$(addsuffix .gds,$(DRAWN)))

layout: $(LAYOUTS)

build/layout/mirror_array.gds: layout/placement.tcl
build/layout/one_shot.gds: layout/one_shot_placement.tcl
build/layout/input_switch.gds: layout/input_switch_placement.tcl
build/layout/select_driver.gds: layout/select_driver_placement.tcl

build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl \
	  < /dev/null > build/layout/$*.log 2>&1 \
	  || (cat build/layout/$*.log; exit 1)
	@grep -E '^(centroid|array|block)' build/layout/$*.log || true
	@test -s $@ || (grep -A3 Error build/layout/$*.log; exit 1)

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

# the same two conversions on the real-number model, in seconds
build/model/convert.vvp: model/alc_model.sv model/convert.sv $(RTL)
	@mkdir -p build/model
	iverilog -g2012 -s convert -o $@ model/alc_model.sv model/convert.sv $(RTL)

convert_model: build/model/convert.vvp
	vvp -n $< +current=0.9e-9
	vvp -n $< +current=15e-9

# range-change settling transient of the core, too long for CI
SETTLING_CORNERS := tt,ss_cold,ff_hot

settling: cells
	signoff sim benches/settling.toml settling --corner $(SETTLING_CORNERS)

# each block's shortest bench once at the corner crossings, outside CI
CROSSINGS := ss_cold,ff_lowv,ss_lowrc,ff_highrc

crossings: cells layout
	signoff sim benches/crossings.toml ratio --corner $(CROSSINGS) --samples 0 --at code=0,7,12
	signoff sim benches/crossings.toml supply --corner $(CROSSINGS)
	signoff sim benches/crossings.toml tau --corner $(CROSSINGS)
	signoff sim benches/crossings.toml leakage --corner $(CROSSINGS) --at code=0,12
	signoff sim benches/crossings.toml testmode --corner $(CROSSINGS)
	signoff sim benches/crossings.toml comparator --corner $(CROSSINGS)
	signoff sim benches/crossings.toml one_shot --corner $(CROSSINGS)
	signoff sim benches/crossings.toml reset --corner $(CROSSINGS)

