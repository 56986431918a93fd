SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
BENCHES := trim sequence power quiescent jnode
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all layout run test unit signoff clean extracted picture

all: layout extracted

# LAYOUT
# Magic exits 0 after an error in its script, so the log and the GDS decide
layout: build/layout/txcore.gds

build/layout/txcore.gds: layout/txcore.tcl layout/stack4.tcl
	@mkdir -p build/layout
	@rm -f $@
	$(MAGIC) layout/txcore.tcl </dev/null >build/layout/txcore.log 2>&1
	@if grep -q "^Error" build/layout/txcore.log || [ ! -s $@ ]; then \
		grep "^Error" build/layout/txcore.log; echo "layout: no GDS written" >&2; exit 1; \
	fi
	@grep "^txcore bounding box" build/layout/txcore.log

# EXTRACTED CORE
# The netlist and the junction file that the simulations use, both from the
# drawn core's GDS. cells/junctions.sp is the committed copy of the latter.
LAYOUT := build/layout

extracted: $(LAYOUT)/txcore.spice $(LAYOUT)/junctions.sp

$(LAYOUT)/txcore.spice: $(LAYOUT)/txcore.gds layout/extract.tcl cells/txcore.sp
	tclsh layout/extract.tcl $(LAYOUT)/txcore.gds txcore $@

$(LAYOUT)/junctions.sp: $(LAYOUT)/txcore.spice layout/junctions.tcl
	tclsh layout/junctions.tcl -ext $(LAYOUT)/txcore.magic/txcore_flat.ext $(LAYOUT)/txcore.gds txcore $@

cells/junctions.sp: $(LAYOUT)/junctions.sp
	cp $< $@

# PICTURE OF THE CORE
# doc/txcore.png is committed. CI does not remake it.
picture: $(LAYOUT)/txcore.gds layout/picture.py
	klayout -zz -rd gds=$(LAYOUT)/txcore.gds -rd png=doc/txcore.png -r layout/picture.py

# SIMULATION AT TT
run:
	@for bench in $(BENCHES); do \
		$(SIGNOFF) sim signoff/urbswt.toml $$bench --corner tt --samples 0 || exit 1; \
	done

# TESTS AND SIGN-OFF
test: unit signoff

unit:
	bash tests/run_tests.sh

signoff:
	@status=0; for config in $(CONFIGS); do \
		$(SIGNOFF) run $$config || status=1; \
	done; exit $$status

clean:
	rm -rf build
