CELLS := ota bank bias
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIG := signoff/azulowpass.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
export PDK_ROOT ?= /opt/pdk

.PHONY: all netlist response plots crossings test signoff check clean

all: netlist

netlist: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch xschem/%.sym tools/netlist.tcl
	tclsh tools/netlist.tcl $* build/xschem

# biquad3's schematic under its own name, which the sections bench sets
# beside the drawn biquad3
build/biquad3/biquad3_schematic.spice: spice/biquad3.spice
	mkdir -p build/biquad3
	sed -e 's/^\.subckt biquad3 /.subckt biquad3_schematic /' -e 's/^\.ends biquad3$$/.ends biquad3_schematic/' \
	    -e '/^\.subckt biquad3_network/,$$d' -e '/^\.param/d' $< > $@

# the trimmed response at typical
response: netlist
	signoff sim $(CONFIG) response --corner tt --samples 0

# datasheet curves and code table into doc/
plots: netlist
	signoff sim $(CONFIG) curves --corner tt --samples 0

# each block's bench once at the crossings of the supply, temperature and
# process ranges that the locked corners leave out; the record goes to doc/
CROSSINGS := ss_low_cold,ss_cold_high,ff_hot_low,ff_high_hot_low,ff_nom_hot_low
crossings: netlist
	mkdir -p build
	status=0; \
	signoff sim design/crossings/crossings.toml ota bank bias response stability hd3 \
	    --corner $(CROSSINGS) --samples 0 --out build/crossings > build/crossings.log 2>&1 || status=$$?; \
	{ echo "Written by make crossings on commit $$(git rev-parse --short HEAD); signoff sim exited $$status."; \
	  echo "Each line below is as signoff sim printed it."; echo; \
	  cat build/crossings.log; } > doc/crossings.txt

test: netlist build/biquad3/biquad3_schematic.spice
	python3 -m pytest -q -p no:cacheprovider tester tests

signoff: netlist build/biquad3/biquad3_schematic.spice
	@for config in $(CONFIGS); do \
	    echo "signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done

# the whole test that CI runs
check: test signoff

clean:
	rm -rf build
