SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
BENCHES := trim sequence power quiescent jnode

.PHONY: all run test unit signoff clean

all:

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
