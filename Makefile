SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
BENCHES := trim sequence power quiescent jnode
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all layout run test unit signoff clean

all: layout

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
