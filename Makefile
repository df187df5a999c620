# jeslad: build every layout and netlist from source, then sign off

PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
export PDK_ROOT PDK

MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory'
PYTHON3 ?= python3
VENV := build/venv
SIGNOFF ?= signoff

CELLS := dac10_switch dac10_leg dac10_drive dac10
SIZES := layout/dac10/sizes.tcl

# the committed fits in design/fits are held to these by sign-off
FITS := res_high_po res_xhigh_po
FIT_SIZES_res_high_po := 0.69x16,1.41x8,1.41x64,2.85x32,5.73x16
FIT_SIZES_res_xhigh_po := 1x4,2x8,4x16
FIT_RUNS := 40
JESLAD := $(VENV)/bin/jeslad
TOOL := pyproject.toml $(wildcard src/jeslad/*.py)

# the sized blocks; the committed sizings and sizes.tcl are held to these by sign-off
BLOCKS := dac10 trim8
ARRAYS := $(BLOCKS:%=%_array)
# the views that jeslad emit writes from each committed sizing and placement
EMITTED := $(foreach block,$(BLOCKS),layout/$(block)/sizes.tcl layout/$(block)/array.tcl \
	layout/$(block)/ports.tcl xschem/$(block)_array.sch xschem/$(block)_array.sym \
	benches/$(block)/array.sp)
SIZE_dac10 := --bits 10 --therm 3 --vref 1.8 --load 1p --dnl 0.5 --inl 1.0
SIZE_trim8 := --bits 8 --therm 2 --vref 1.8 --load 1p --dnl 0.5 --inl 1.0

.PHONY: all views fits update-fits sizing update-sizing placement update-placement emitted \
	update-emitted layouts netlists signoff static short-table dynamic-table bench-sim venv test \
	clean

all: views signoff

views: fits sizing placement emitted layouts netlists

fits: $(FITS:%=build/fits/%.toml)

build/fits/%.toml: $(TOOL) | $(VENV)/installed
	$(JESLAD) fit-mismatch --device $* --sizes $(FIT_SIZES_$*) --runs $(FIT_RUNS) --out $@

# after a change that moves a fit, commit the new one
update-fits: fits
	mkdir -p design/fits
	cp $(FITS:%=build/fits/%.toml) design/fits/

# sized from the committed fits, which sign-off holds to build/fits
sizing: $(BLOCKS:%=build/design/%/sizing.toml)

build/design/%/sizing.toml: $(TOOL) $(FITS:%=design/fits/%.toml) | $(VENV)/installed
	$(JESLAD) size $(SIZE_$*) --cache build/cache/ngspice --out $@

# after a change that moves a sizing, commit the new one; the placements and views follow it
update-sizing: sizing
	for block in $(BLOCKS); do mkdir -p design/$$block && cp build/design/$$block/sizing.toml design/$$block/; done

# every unit of each committed sizing placed in its row; sign-off holds the committed placements
# to these
placement: $(BLOCKS:%=build/design/%/placement.toml)

build/design/%/placement.toml: design/%/sizing.toml $(TOOL) | $(VENV)/installed
	$(JESLAD) order --place design/$*/sizing.toml --out $@

# after a change that moves a placement, commit the new one
update-placement: placement
	for block in $(BLOCKS); do cp build/design/$$block/placement.toml design/$$block/; done

# the views of each committed sizing and placement; sign-off holds the committed views to these
emitted: $(EMITTED:%=build/%)

$(EMITTED:%=build/%) &: $(BLOCKS:%=design/%/sizing.toml) $(BLOCKS:%=design/%/placement.toml) \
		$(TOOL) | $(VENV)/installed
	$(JESLAD) emit --magic --xschem --out build

# after a change that moves a view, commit the new ones
update-emitted: emitted
	for view in $(EMITTED); do cp build/$$view $$view; done

layouts: $(CELLS:%=build/gds/%.gds) $(ARRAYS:%=build/gds/%.gds)

netlists: $(CELLS:%=build/netlist/%.spice) $(ARRAYS:%=build/netlist/%.spice)

# Magic runs in a fresh folder for each cell, because it would load and paint over a .mag left there
build/gds/%.gds: layout/%.tcl layout/common.tcl $(SIZES)
	@rm -rf build/mag/$* && mkdir -p build/mag/$* build/gds
	cd build/mag/$* && $(MAGIC) ../../../layout/$*.tcl </dev/null > magic.log 2>&1 \
		|| { tail -30 magic.log; exit 1; }
	@grep -q "^jeslad: $* written" build/mag/$*/magic.log \
		|| { grep -E "^(drc|jeslad)" build/mag/$*/magic.log; echo "magic did not finish $*"; exit 1; }

# the drive places the switch cell that Magic saved beside its GDS, lines its outputs up under the
# array's port pads, and draws its decoder from our own gates
build/gds/dac10_drive.gds: layout/gates.tcl layout/dac10/ports.tcl build/gds/dac10_switch.gds

# the top cell places the array and the drive as Magic saved them beside their GDS
build/gds/dac10.gds: layout/dac10/ports.tcl build/gds/dac10_array.gds build/gds/dac10_drive.gds

# each block's array from its emitted script
build/gds/%_array.gds: layout/%/array.tcl layout/common.tcl $(SIZES)
	@rm -rf build/mag/$*_array && mkdir -p build/mag/$*_array build/gds
	cd build/mag/$*_array && $(MAGIC) ../../../layout/$*/array.tcl </dev/null > magic.log 2>&1 \
		|| { tail -30 magic.log; exit 1; }
	@grep -q "^jeslad: $*_array written" build/mag/$*_array/magic.log \
		|| { grep -E "^(drc|jeslad)" build/mag/$*_array/magic.log; \
		     echo "magic did not finish $*_array"; exit 1; }

# xschem can exit without a netlist where HOME has no .xschem
build/netlist/%.spice: xschem/%.sch xschem/xschemrc $(SIZES)
	@mkdir -p build/netlist $(HOME)/.xschem
	$(XSCHEM) -o $(CURDIR)/build/netlist -N $*.spice xschem/$*.sch > build/netlist/$*.xschem.log 2>&1 \
		|| { cat build/netlist/$*.xschem.log; exit 1; }
	@test -s $@ && grep -q "^.subckt $* " $@ || { echo "xschem wrote no subcircuit for $*"; exit 1; }

# the drive's schematic instantiates the switch and our own gates
build/netlist/dac10_drive.spice: xschem/dac10_switch.sch xschem/dac10_switch.sym \
	$(wildcard xschem/dac10_inv.* xschem/dac10_nand*.* xschem/dac10_nor*.*) xschem/dac10_drive.sym

# the top cell's schematic instantiates the array and the drive, with all that they hold
build/netlist/dac10.spice: xschem/dac10_array.sch xschem/dac10_array.sym xschem/dac10_drive.sch \
	xschem/dac10_drive.sym xschem/dac10_switch.sch xschem/dac10_switch.sym \
	$(wildcard xschem/dac10_inv.* xschem/dac10_nand*.* xschem/dac10_nor*.*)

signoff: views
	$(SIGNOFF) run signoff/dac10.toml

# the release run: sign-off with the full form of the linearity bench, every code at every corner
# and mismatch sample, outside CI; then the table of both forms' figures from its runs
STATIC_OUT := build/signoff/dac10-full
STATIC_FLAGS ?=
static: views
	$(SIGNOFF) run -D form=full --out $(STATIC_OUT) $(STATIC_FLAGS) signoff/dac10.toml
	$(VENV)/bin/python benches/linearity.py table $(STATIC_OUT) signoff/static/dac10_full.csv

# the short form's table from the last sign-off, to commit beside the full form's of the same
# design
short-table: | $(VENV)/installed
	$(VENV)/bin/python benches/linearity.py table build/signoff/dac10 signoff/static/dac10_short.csv

# the figures of the benches in time from the last sign-off, which the second calculations of
# tests/test_dynamic_model.py read
dynamic-table: | $(VENV)/installed
	mkdir -p signoff/dynamic
	$(VENV)/bin/python benches/dynamic_table.py build/signoff/dac10 signoff/dynamic/dac10.csv

# the top cell as sign-off extracts and simulates it
build/extracted/dac10.spice: build/gds/dac10.gds build/netlist/dac10.spice
	$(SIGNOFF) extract signoff/dac10.toml dac10

# what one code of the linearity bench costs on the extracted top cell, one thread a run, outside CI
bench-sim: build/extracted/dac10.spice | $(VENV)/installed
	$(VENV)/bin/python benches/simbench.py

# the tool and its tests run in a virtual environment of their own
venv: $(VENV)/installed

$(VENV)/installed: pyproject.toml
	$(PYTHON3) -c 'import sys; sys.exit(sys.version_info < (3, 11))' \
		|| { echo "jeslad needs Python 3.11 or newer as $(PYTHON3)"; exit 1; }
	rm -rf $(VENV)
	$(PYTHON3) -m venv $(VENV)
	$(VENV)/bin/python -m pip install -q --upgrade pip
	$(VENV)/bin/python -m pip install -q -e ".[test]"
	touch $@

test: venv
	$(VENV)/bin/python -m pytest -q

clean:
	rm -rf build
