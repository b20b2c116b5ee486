CELLS := ota bank bias
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIG := signoff/azulowpass.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlist response plots test signoff check clean

all: netlist

netlist: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch xschem/%.sym tools/netlist.tcl
	tclsh tools/netlist.tcl $* build/xschem

# the trimmed response at typical
response: netlist
	signoff sim $(CONFIG) response --corner tt --samples 0

# datasheet curves and code table into doc/
plots: netlist
	signoff sim $(CONFIG) curves --corner tt --samples 0

test: netlist
	python3 -m pytest -q -p no:cacheprovider tester tests

signoff: netlist
	@for config in $(CONFIGS); do \
	    echo "signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done

# the whole test that CI runs
check: test signoff

clean:
	rm -rf build
