SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
BENCHES := trim sequence power quiescent jnode model
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all layout run test unit signoff crossings clean extracted picture model records plots power-characterisation ground

all: layout extracted model

# LAYOUT
# layout/build.tcl draws the cell that CELL names. Magic exits 0 after an
# error in its script, so the log and the GDS decide.
LAYOUT_SCRIPTS := layout/build.tcl layout/stack4.tcl layout/arm.tcl layout/txcore.tcl layout/rxarm.tcl layout/ctlbuf.tcl layout/core.tcl

layout: build/layout/txcore.gds build/layout/core.gds

build/layout/%.gds: $(LAYOUT_SCRIPTS)
	@mkdir -p build/layout
	@rm -f $@
	CELL=$* $(MAGIC) layout/build.tcl </dev/null >build/layout/$*.log 2>&1
	@if grep -q "^Error" build/layout/$*.log || [ ! -s $@ ]; then \
		grep "^Error" build/layout/$*.log; echo "layout: no GDS written for $*" >&2; exit 1; \
	fi
	@grep "^$* bounding box" build/layout/$*.log

# EXTRACTED CORES
# The netlists that the simulations use, and the junction file, from the
# drawn cores' GDS. cells/junctions.sp is the committed copy of the latter.
# Each core carries the wiring of its RF nets and of vss as networks at the
# corner's metal, and its wiring capacitance at the corner's.
LAYOUT := build/layout
TX_NETS := s1 s2 s3 h1 h2 h3
TX_RESISTANCE := j t1 t2 $(TX_NETS) vss
CORE_RESISTANCE := j t1 t2 r1 r2 $(addprefix xtx.,$(TX_NETS)) $(addprefix xrx.,$(TX_NETS)) vss

extracted: $(LAYOUT)/txcore.spice $(LAYOUT)/core.spice $(LAYOUT)/junctions.sp

$(LAYOUT)/txcore.spice: $(LAYOUT)/txcore.gds layout/extract.tcl layout/network.tcl cells/txcore.sp
	tclsh layout/extract.tcl -resistance "$(TX_RESISTANCE)" $(LAYOUT)/txcore.gds txcore $@

# The whole core's second netlist, core_pins.spice, keeps each vss pin as a
# port of its own for the ground bench.
$(LAYOUT)/core.spice: $(LAYOUT)/core.gds layout/extract.tcl layout/network.tcl cells/core.sp
	tclsh layout/extract.tcl -resistance "$(CORE_RESISTANCE)" -pins $(LAYOUT)/core.vss_pins \
		-pinned $(LAYOUT)/core_pins.spice $(LAYOUT)/core.gds core $@

$(LAYOUT)/junctions.sp: $(LAYOUT)/core.spice layout/junctions.tcl
	tclsh layout/junctions.tcl -ext $(LAYOUT)/core.magic/core_flat.ext $(LAYOUT)/core.gds core $@

cells/junctions.sp: $(LAYOUT)/junctions.sp
	cp $< $@

# BEHAVIOURAL MODEL
# openvaf leaves the old file in place when it fails, so the rule removes it first
model: build/model/urbswt.osdi

build/model/urbswt.osdi: model/urbswt.va
	@mkdir -p build/model
	@rm -f $@
	openvaf $< -o $@
	@test -s $@ || { echo "model: openvaf wrote no $@" >&2; exit 1; }

# MODEL RECORDS
# Run once outside CI. Each corner runs the model bench into build/records,
# and model/records.tcl sweeps the ladder with the card that the bench leaves
# and writes doc/records.rst. A corner without a card is written as failed.
records: extracted model
	SIGNOFF=$(SIGNOFF) tclsh model/records.tcl

# PICTURE OF THE CORE
# doc/core.png is committed. CI does not remake it.
picture: $(LAYOUT)/core.gds layout/picture.py
	klayout -zz -rd gds=$(LAYOUT)/core.gds -rd png=doc/core.png -r layout/picture.py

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

# CROSSINGS
# Run once outside CI. Each run's output goes to build/crossings, a failed run
# is kept and counted, and doc/crossings.rst records the results. The inductor
# runs work in a copy of the project under build/crossings whose top level
# sets lscale, with every other file linked to the original.
CROSSINGS := build/crossings
CROSSING_BENCHES := jnode trim sequence quiescent power
INDUCTOR_BENCHES := trim sequence
INDUCTOR_SCALES := 0.9 1.1

crossings: extracted model
	@rm -rf $(CROSSINGS); mkdir -p $(CROSSINGS); failed=0; \
	for crossing in ss_cold:1.98 ff_hot:1.62; do \
		corner=$${crossing%%:*}; vdd=$${crossing#*:}; \
		for bench in $(CROSSING_BENCHES); do \
			log=$(CROSSINGS)/$${corner}_vdd$${vdd}_$$bench.log; \
			echo "$(SIGNOFF) sim signoff/urbswt.toml $$bench --corner $$corner --at vdd=$$vdd --samples 0" | tee $$log; \
			$(SIGNOFF) sim signoff/urbswt.toml $$bench --corner $$corner --at vdd=$$vdd --samples 0 \
				--out $(CROSSINGS)/$${corner}_vdd$${vdd}_$$bench >> $$log 2>&1 || failed=$$((failed + 1)); \
			grep "^$$bench \|^row" $$log || true; \
		done; \
	done; \
	for scale in $(INDUCTOR_SCALES); do \
		root=$(CROSSINGS)/inductors_$$scale; \
		mkdir -p $$root/cells $$root/benches $$root/build; \
		for file in cells/* benches/*; do ln -s $(CURDIR)/$$file $$root/$$file; done; \
		for folder in trim signoff tests layout model build/layout build/model; do ln -s $(CURDIR)/$$folder $$root/$$folder; done; \
		rm $$root/cells/urbswt.sp; \
		sed 's/^\(\.subckt urbswt .*\) lscale=1$$/\1 lscale='$$scale'/' cells/urbswt.sp > $$root/cells/urbswt.sp; \
		grep -q "lscale=$$scale$$" $$root/cells/urbswt.sp || { echo "cells/urbswt.sp has no lscale=1 default"; exit 1; }; \
		for bench in $(INDUCTOR_BENCHES); do \
			log=$(CURDIR)/$(CROSSINGS)/tt_inductors$${scale}_$$bench.log; \
			echo "cd $$root && $(SIGNOFF) sim signoff/urbswt.toml $$bench --corner tt --samples 0" | tee $$log; \
			(cd $$root && $(SIGNOFF) sim signoff/urbswt.toml $$bench --corner tt --samples 0) >> $$log 2>&1 || failed=$$((failed + 1)); \
			grep "^$$bench \|^row" $$log || true; \
		done; \
	done; \
	echo "crossings: $$failed runs failed"; test $$failed -eq 0

# PLOTS
# Run outside CI. Each bench runs into its own folder under build/plots, and
# doc/plots.tcl draws the committed PNGs in doc from those runs with gnuplot.
PLOTS := build/plots
PLOT_RUNS := trim:tt trim:ss_hot sequence:tt power:tt

plots: extracted
	@rm -rf $(PLOTS); mkdir -p $(PLOTS)
	@for run in $(PLOT_RUNS); do \
		bench=$${run%%:*}; corner=$${run#*:}; \
		log=$(PLOTS)/$${bench}_$$corner.log; \
		echo "$(SIGNOFF) sim signoff/urbswt.toml $$bench --corner $$corner --samples 0" | tee $$log; \
		$(SIGNOFF) sim signoff/urbswt.toml $$bench --corner $$corner --samples 0 \
			--out $(PLOTS)/$${bench}_$$corner >> $$log 2>&1 || { cat $$log; exit 1; }; \
		grep "^$$bench " $$log; \
	done
	tclsh doc/plots.tcl $(PLOTS) doc

# POWER CHARACTERISATION
# Run outside CI. Each corner runs the characterisation bench of
# characterisation/power.toml into build/characterisation, one at a time, and
# benches/power_table.tcl writes the table of P1dB and rated input that the
# datasheet quotes to build/characterisation/power.rst.
CHARACTERISATION := build/characterisation
CHARACTERISATION_CORNERS := tt ss_hot ss_cold ff_hot

power-characterisation: extracted
	@rm -rf $(CHARACTERISATION); mkdir -p $(CHARACTERISATION)
	@for corner in $(CHARACTERISATION_CORNERS); do \
		log=$(CHARACTERISATION)/$$corner.log; \
		echo "$(SIGNOFF) sim characterisation/power.toml power_characterisation --corner $$corner --samples 0" | tee $$log; \
		$(SIGNOFF) sim characterisation/power.toml power_characterisation --corner $$corner --samples 0 \
			--out $(CHARACTERISATION)/$$corner >> $$log 2>&1 || { cat $$log; exit 1; }; \
		grep "^power_characterisation " $$log; \
	done
	tclsh benches/power_table.tcl $(CHARACTERISATION) $(CHARACTERISATION_CORNERS) > $(CHARACTERISATION)/power.rst
	@cat $(CHARACTERISATION)/power.rst

# GROUND BENCH
# Run outside CI. The bench of characterisation/ground.toml runs at ss_hot
# into build/ground and writes its tables to ground.rst in its run folder.
# signoff refuses an output folder that holds files of its own, so the log
# sits beside it.
GROUND := build/ground

ground: extracted model
	@rm -rf $(GROUND) $(GROUND).log
	@echo "$(SIGNOFF) sim characterisation/ground.toml ground --corner ss_hot --samples 0" | tee $(GROUND).log
	@$(SIGNOFF) sim characterisation/ground.toml ground --corner ss_hot --samples 0 \
		--out $(GROUND) >> $(GROUND).log 2>&1 || { cat $(GROUND).log; exit 1; }
	@grep "^ground " $(GROUND).log
	@cat $(GROUND)/spec/ground/ss_hot/ground.rst

clean:
	rm -rf build
