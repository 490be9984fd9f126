PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc

CELLS := mirdo_bias mirdo_ea_core mirdo_vbe mirdo_driver mirdo_pass mirdo_trim mirdo_trim_in
NETLISTS := $(CELLS:%=build/xschem/%.spice)
LAYOUTS := $(patsubst layout/%.tcl,build/layout/%.gds,$(wildcard layout/*.tcl))
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

export PDK_ROOT PDK

.PHONY: all netlists layout model typical test signoff check clean characterise plots layout-plots crossed

all: netlists

netlists: $(NETLISTS)

# xschem wants a writable ~/.xschem, so it gets a home of its own under build/
build/xschem/%.spice: xschem/%.sch | build/xschem build/home/.xschem
	HOME=$(CURDIR)/build/home xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem $<
	test -s $@

build/xschem build/home/.xschem build/layout build/model:
	mkdir -p $@

layout: $(LAYOUTS)

model: build/model/mirdo.osdi

build/model/mirdo.osdi: model/mirdo.va | build/model
	openvaf $< -o $@
	test -s $@

# each script draws one cell with the kit's generators and writes its GDS
# into the folder it runs in
build/layout/%.gds: layout/%.tcl | build/layout
	rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../$< </dev/null
	test -s $@

# the regulator at typical, 3.3 V, 27 C, nominal code, 0 and 100 uA
typical: netlists model
	signoff sim signoff/mirdo.toml function --corner tt

test: netlists
	tclsh tests/all.tcl

signoff: netlists layout model
	@status=0; for config in $(CONFIGS); do \
	  signoff run $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

check: test signoff

characterise: netlists model
	signoff sim signoff/mirdo.toml characterise --corner tt

clean:
	rm -rf build spec

# datasheet curves (needs gnuplot); the PNGs are committed with this generator.
# The script keeps finished trim runs in build/plots, so start from an empty one.
plots: netlists layout model
	rm -rf build/plots
	tclsh doc/plots/plots.tcl

# pictures of the drawn cells (needs klayout); the PNGs are committed with
# this generator
LAYOUT_PLOTS := $(patsubst layout/%.tcl,doc/plots/%_layout.png,$(wildcard layout/*.tcl))

layout-plots: $(LAYOUT_PLOTS)

doc/plots/%_layout.png: build/layout/%.gds doc/plots/layout.py
	klayout -zz -rd gds=$< -rd png=$@ \
	  -rd lyp=$(PDK_ROOT)/$(PDK)/libs.tech/klayout/tech/$(PDK).lyp -r doc/plots/layout.py

# each block's shortest bench at the corners that the locked ones leave out;
# run by hand, not by CI, and its results are recorded in the datasheet
CROSSED_JOBS ?= 1
CROSSED_BENCHES ?=
crossed: netlists layout model
	tclsh benches/crossed/run.tcl $(CROSSED_JOBS) $(CROSSED_BENCHES)
