PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc

CELLS := mirdo_bias mirdo_ea_core mirdo_vbe mirdo_driver mirdo_pass mirdo_trim mirdo_trim_in
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

export PDK_ROOT PDK

.PHONY: all netlists typical test signoff check clean characterise plots

all: netlists

netlists: $(NETLISTS)

# xschem wants a writable ~/.xschem, so it gets a home of its own under build/
build/xschem/%.spice: xschem/%.sch | build/xschem build/home/.xschem
	HOME=$(CURDIR)/build/home xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem $<
	test -s $@

build/xschem build/home/.xschem:
	mkdir -p $@

# the regulator at typical, 3.3 V, 27 C, nominal code, 0 and 100 uA
typical: netlists
	signoff sim signoff/mirdo.toml function --corner tt

test: netlists
	tclsh tests/all.tcl

signoff: netlists
	@status=0; for config in $(CONFIGS); do \
	  signoff run $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

check: test signoff

characterise: netlists
	signoff sim signoff/mirdo.toml characterise --corner tt

clean:
	rm -rf build spec

# datasheet curves (needs gnuplot); the PNGs are committed with this generator
plots: netlists
	tclsh doc/plots/plots.tcl
