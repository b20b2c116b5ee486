CELLS := ota bank bias
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIG := signoff/azulowpass.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
export PDK_ROOT ?= /opt/pdk
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PRECIOUS: build/layout/%.gds

.PHONY: all netlist layout extract loads layout-png response plots crossings test signoff check clean

all: netlist

netlist: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch xschem/%.sym tools/netlist.tcl
	tclsh tools/netlist.tcl $* build/xschem

# drawn biquad3; LAYOUT_CELL=ota draws the amplifier alone
layout: build/layout/biquad3.gds

extract: build/layout/biquad3.spice

# Magic exits 0 after a script error, so the target is removed first and a
# run that ends without writing it fails here
build/layout/%.gds: layout/biquad3.tcl
	mkdir -p build/layout
	rm -f $@
	LAYOUT_CELL=$* $(MAGIC) layout/biquad3.tcl
	test -s $@

# merged extraction for simulation; extract.tcl must run in an empty folder
build/layout/%.spice: build/layout/%.gds layout/extract.tcl
	rm -rf build/layout/extract-$* $@
	mkdir -p build/layout/extract-$*
	cd build/layout/extract-$* && LAYOUT_CELL=$* $(MAGIC) ../../../layout/extract.tcl
	test -s $@

# wiring loads of the schematic sections, from the drawn section's extraction;
# signoff holds benches/layout_loads.inc equal to this
loads: build/layout/loads.inc

build/layout/loads.inc: build/layout/biquad3.spice build/xschem/ota.spice tools/layout_loads.py
	python3 tools/layout_loads.py build/layout/biquad3.spice build/xschem/ota.spice $@

# picture of the drawn section for the documents (needs the klayout module)
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
layout-png: build/layout/biquad3.gds tools/layout_png.py
	$(KLAYOUT_PYTHON) tools/layout_png.py build/layout/biquad3.gds biquad3 doc/layout.png 1200

# the drawn section's schematic for LVS: its netlist with its leaf cells
build/biquad3/biquad3.spice: spice/biquad3.spice build/xschem/ota.spice build/xschem/bank.spice
	mkdir -p build/biquad3
	cat $^ > $@

# biquad3's schematic under its own name, which the sections bench sets
# beside the drawn biquad3
build/biquad3/biquad3_schematic.spice: spice/biquad3.spice
	mkdir -p build/biquad3
	sed -e 's/^\.subckt biquad3 /.subckt biquad3_schematic /' -e 's/^\.ends biquad3$$/.ends biquad3_schematic/' \
	    -e '/^\.subckt biquad3_network/,$$d' -e '/^\.param/d' $< > $@

# what every channel bench needs: the leaf netlists, and biquad3 drawn,
# extracted and netlisted for its comparison
CHANNEL := netlist layout extract build/biquad3/biquad3.spice build/biquad3/biquad3_schematic.spice

# the trimmed response at typical
response: $(CHANNEL)
	signoff sim $(CONFIG) response --corner tt --samples 0

# datasheet curves and code table into doc/
plots: $(CHANNEL)
	signoff sim $(CONFIG) curves --corner tt --samples 0

# each block's bench once at the crossings of the supply, temperature and
# process ranges that the locked corners leave out; the record goes to doc/
CROSSINGS := ss_low_cold,ss_cold_high,ff_hot_low,ff_high_hot_low,ff_nom_hot_low
crossings: $(CHANNEL)
	mkdir -p build
	status=0; \
	signoff sim design/crossings/crossings.toml ota bank bias response stability hd3 \
	    --corner $(CROSSINGS) --samples 0 --out build/crossings > build/crossings.log 2>&1 || status=$$?; \
	{ echo "Written by make crossings on commit $$(git rev-parse --short HEAD); signoff sim exited $$status."; \
	  echo "Each line below is as signoff sim printed it."; echo; \
	  cat build/crossings.log; } > doc/crossings.txt

test: netlist build/biquad3/biquad3_schematic.spice
	python3 -m pytest -q -p no:cacheprovider tester tests

signoff: $(CHANNEL) loads
	@for config in $(CONFIGS); do \
	    echo "signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done

# the whole test that CI runs
check: test signoff

clean:
	rm -rf build
