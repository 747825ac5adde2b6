# ============================================================================
# Makefile: views, tests and sign-off of the cells
# ============================================================================

.DELETE_ON_ERROR:

CARGO    ?= cargo
PYTHON   ?= $(or $(PYTHON_EXE),python3)
REFCELLS := target/debug/refcells

.PHONY: all views fault-views char sizes test unit doctest doctest-fault lvs-klayout check-centroid \
        check-rings check-latchup check-wide-metal check-symbol check-integration signoff \
        datasheet datasheet-schematic datasheet-test review review-copies step-check clean

all: views

# ----------------------------------------------------------------------------
# Views
# ----------------------------------------------------------------------------

# build/cdl is cleared first because lvs-klayout takes its cell list from it,
# and build/sym so that no symbol of a removed cell stays behind
views:
	$(CARGO) build --locked --bin refcells
	rm -rf build/cdl build/sym
	$(REFCELLS) build

# A layout fault patches the Rust description, so its copy is compiled in a
# target folder of its own, seeded from the checkout's compiled crates. That
# keeps the compile to the project's own crates and leaves the checkout's
# binary alone.
FAULT_TARGET := target/fault

fault-views:
	rm -rf $(FAULT_TARGET) && mkdir -p $(FAULT_TARGET)/debug
	cp -r target/debug/deps target/debug/build target/debug/.fingerprint $(FAULT_TARGET)/debug/
	CARGO_TARGET_DIR=$(CURDIR)/$(FAULT_TARGET) CARGO_INCREMENTAL=0 $(CARGO) build --locked --offline -q --bin refcells
	rm -rf build/cdl
	$(FAULT_TARGET)/debug/refcells build

# ----------------------------------------------------------------------------
# Characterisation and sizing
# ----------------------------------------------------------------------------

SPICEINIT := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit
KINDS     := lv_nmos lv_nmos_narrow lv_pmos hv_nmos
CORNERS   := tt ff ss fs sf
TABLES    := $(foreach kind,$(KINDS),$(foreach corner,$(CORNERS),build/char/$(kind)-$(corner)/table.txt))

# Two runs at a time, one thread each.
char:
	$(MAKE) --no-print-directory -j2 $(TABLES)

# One folder for each device kind and corner, named KIND-CORNER.
.SECONDEXPANSION:
build/char/%/table.txt: benches/char/$$(firstword $$(subst -, ,$$*)).sp
	rm -rf $(@D) && mkdir -p $(@D)
	cp $< $(SPICEINIT) $(@D)/
	corner=$(lastword $(subst -, ,$*)); \
	printf '.lib cornerMOSlv.lib mos_%s\n.lib cornerMOShv.lib mos_%s\n' $$corner $$corner > $(@D)/corner.inc
	cd $(@D) && PDK=ihp-sg13g2 ngspice -b $(notdir $<) > run.log 2>&1
	! grep -i -m1 'error' $(@D)/run.log

sizes: build/sizing/vref.sizes.toml

build/sizing/vref.sizes.toml: $(TABLES) FORCE
	$(CARGO) build --locked --bin refcells
	$(REFCELLS) size --char build/char --out $@

FORCE:

# ----------------------------------------------------------------------------
# LVS with the kit's KLayout deck
# ----------------------------------------------------------------------------

# Every cell with a CDL view is compared, each in a run folder of its own.
# The list is read from build/cdl when the recipe runs, after views.
LVS_RUNS := build/lvs-klayout

lvs-klayout: views
	@cells=$$(ls build/cdl/*.cdl 2>/dev/null | xargs -r -n1 basename | sed 's/\.cdl$$//'); \
	[ -n "$$cells" ] || { echo "lvs-klayout: no drawn cell in build/cdl"; exit 1; }; \
	status=0; \
	for cell in $$cells; do \
	    rm -rf $(LVS_RUNS)/$$cell; \
	    $(PYTHON) checks/lvs_klayout.py build/gds/$$cell.gds build/cdl/$$cell.cdl \
	        $$cell $(LVS_RUNS)/$$cell || status=1; \
	done; \
	exit $$status

# ----------------------------------------------------------------------------
# Centroid check
# ----------------------------------------------------------------------------

# Every cell that the configuration names is read from build/gds and
# build/spice, and the printed figures are kept in the run folder.
CENTROID_CONFIG := design/vref/centroid.toml
CENTROID_RUN    := build/centroid

check-centroid: views
	rm -rf $(CENTROID_RUN) && mkdir -p $(CENTROID_RUN)
	@status=0; $(PYTHON) checks/centroid.py $(CENTROID_CONFIG) --gds build/gds \
	    --spice build/spice > $(CENTROID_RUN)/centroid.out 2>&1 || status=$$?; \
	cat $(CENTROID_RUN)/centroid.out; exit $$status

# ----------------------------------------------------------------------------
# Ring, latch-up and wide-metal checks
# ----------------------------------------------------------------------------

# Each check reads every built GDS and keeps its printed lines in a run
# folder of its own. The ring fault's command sets VIEWS empty, because its
# build has drawn the patched views already.
VIEWS      ?= views
CHECK_RUNS := build/checks
CHECKS     := check-rings check-latchup check-wide-metal

# the ring check takes its list of rings ahead of the files
ARGS_rings := design/vref/rings.toml

$(CHECKS): check-%: $(VIEWS)
	@name=$(subst -,_,$*); run=$(CHECK_RUNS)/$$name; rm -rf $$run && mkdir -p $$run; \
	status=0; $(PYTHON) checks/$$name.py $(ARGS_$*) build/gds/*.gds \
	    > $$run/$$name.out 2>&1 || status=$$?; \
	cat $$run/$$name.out; exit $$status

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

unit: views char doctest doctest-fault
	$(CARGO) test --workspace --locked
	$(PYTHON) -m unittest discover -s tests/klayout

# Stable rustdoc checks the error code of a compile_fail example only when it
# takes itself for a nightly build, so the doctests of refcells-units run again
# with RUSTC_BOOTSTRAP set, in a target folder of their own.
BOOTSTRAP := RUSTC_BOOTSTRAP=1 CARGO_TARGET_DIR=$(CURDIR)/target/bootstrap

doctest:
	$(BOOTSTRAP) $(CARGO) test --locked -p refcells-units --doc

# a misspelt example must fail on its error code
doctest-fault:
	@copy=$$(mktemp -d); trap 'rm -rf "$$copy"' EXIT; \
	cp -r Cargo.toml Cargo.lock crates "$$copy"; \
	patch -s -d "$$copy" -p1 < tests/faults/ratio_misspelt.patch || exit 1; \
	if $(BOOTSTRAP) $(CARGO) test --locked --manifest-path "$$copy/Cargo.toml" \
	        -p refcells-units --doc > "$$copy/test.out" 2>&1; then \
	    echo "doctest-fault: the misspelt example passed"; exit 1; \
	fi; \
	grep -q 'expected error codes were not found: \["E0308"\]' "$$copy/test.out" || \
	    { cat "$$copy/test.out"; echo "doctest-fault: no failure on E0308"; exit 1; }; \
	echo "doctest-fault: the misspelt example fails on its error code"

# ----------------------------------------------------------------------------
# Handover views
# ----------------------------------------------------------------------------

# xschem netlists a testbench of the symbol, and ngspice runs it against the
# dc bench
check-symbol: views
	$(PYTHON) -m unittest discover -s tests/views -p 'test_symbol.py'

# OpenROAD places the block as a macro at eight offsets on the kit's
# platform, powers and routes it, and judges its LEF
check-integration: views
	FLOW_HOME=$${FLOW_HOME:-/opt/orfs/flow} $(PYTHON) -m unittest discover -s tests/views -p 'test_integration.py'

# The datasheet is generated from one signoff run, with the schematic figures
# from signoff sim runs at tt in a folder of their own. make datasheet writes
# the committed copy into doc/, and make test writes one into build/ and
# holds its figures to the run's report.
# .ci/run installs matplotlib into .python-packages where it is missing.
DATASHEET_RUN       := build/signoff/vref
DATASHEET_SCHEMATIC := build/datasheet/schematic
DATASHEET_PYTHON    := PYTHONPATH=$(CURDIR)/.python-packages$${PYTHONPATH:+:$$PYTHONPATH} $(PYTHON)

datasheet-schematic:
	$(DATASHEET_PYTHON) tools/datasheet.py --run $(DATASHEET_RUN) schematic --out $(DATASHEET_SCHEMATIC)

datasheet: datasheet-schematic
	$(DATASHEET_PYTHON) tools/datasheet.py --run $(DATASHEET_RUN) --schematic $(DATASHEET_SCHEMATIC) write --out doc

datasheet-test: datasheet-schematic
	$(DATASHEET_PYTHON) -m unittest discover -s tests/views -p 'test_datasheet.py'

# The pending list is printed whatever the verdict, and the verdict's status
# is what make returns.
signoff: views sizes
	@status=0; signoff run signoff/vref.toml || status=$$?; \
	echo; echo "Open items (signoff/pending):"; grep -v '^#' signoff/pending | grep -v '^$$'; \
	exit $$status

test: unit lvs-klayout check-centroid check-rings check-latchup check-wide-metal check-symbol check-integration signoff \
      datasheet-test

# ----------------------------------------------------------------------------
# Review runs, outside CI
# ----------------------------------------------------------------------------

REVIEW    := $(basename $(notdir $(wildcard benches/review/*.sp)))

review: $(REVIEW:%=build/review/%/run.out)

build/review/%/run.out: benches/review/%.sp
	mkdir -p $(@D)
	cp $< $(SPICEINIT) $(@D)/
	cd $(@D) && PDK=ihp-sg13g2 ngspice -b $(notdir $<) > run.out 2>&1
	grep -E '^[a-z0-9_]+ = ' $@

# Review copies: a clean copy of the committed files with one deliberate test
# bug applied, its own netlist and one signoff sim of the schematic. The sim
# is expected to miss a row there, so its exit status is written into sim.out
# beside its figures instead of stopping make.
COPIES      := ms3_drain_open m9_gate_grounded
COPY_TARGET := $(CURDIR)/build/review/target

review-copies: $(COPIES:%=build/review/%/sim.out)

build/review/ms3_drain_open/sim.out:   SIM := startup --corner ss --at vdd=0.9 --at temp=-40
build/review/m9_gate_grounded/sim.out: SIM := dc

build/review/%/sim.out: tests/faults/%.patch
	rm -rf $(@D) && mkdir -p $(@D)
	git ls-files | tar -cf - -T - | tar -xf - -C $(@D)
	patch -s -d $(@D) -p1 < $<
	cd $(@D) && CARGO_TARGET_DIR=$(COPY_TARGET) $(CARGO) run --locked -q --bin refcells -- build vref
	cd $(@D) && { signoff sim signoff/vref.toml $(SIM) --schematic --samples 0; \
	    echo "signoff sim exit status $$?"; } > sim.out 2>&1
	cat $@

# Step check: each slow start-up bench at its slowest point, once as
# committed and once in a copy whose maximum step is halved. A settling time
# that moves by more than 2 us means that the committed step is too coarse.
# A missed row still prints the figures to compare, so only a run without the
# bench's line stops the check. The event bench runs where every event
# recovers, since a 400 compares nothing.
STEPS := startup_slow startup_brownout startup_events

step-check: $(STEPS:%=build/review/step_%/sim.out)

build/review/step_startup_slow/sim.out:     AT   := --corner ss --at vdd=0.9 --at temp=-40
build/review/step_startup_slow/sim.out:     HALF := s/^tran 20u 100.4m 0 20u uic$$/tran 10u 100.4m 0 10u uic/
build/review/step_startup_brownout/sim.out: AT   := --corner ss --at vdd=1.2 --at temp=-40
build/review/step_startup_brownout/sim.out: HALF := s/^tran 0.1u 852u 0 0.5u uic$$/tran 0.1u 852u 0 0.25u uic/
build/review/step_startup_events/sim.out:   AT   := --corner tt --at vdd=0.9 --at temp=-40
build/review/step_startup_events/sim.out:   HALF := s/^tran 0.1u 12670u 0 5u uic$$/tran 0.1u 12670u 0 2.5u uic/

build/review/step_%/sim.out: benches/vref/%.sp views
	rm -rf $(@D) && mkdir -p $(@D)/half/build/spice
	git ls-files --cached --others --exclude-standard | tar -cf - -T - | tar -xf - -C $(@D)/half
	cp build/spice/vref.spice $(@D)/half/build/spice/
	sed -i '$(HALF)' $(@D)/half/$<
	! cmp -s $< $(@D)/half/$<
	signoff sim signoff/vref.toml $* $(AT) --schematic --samples 0 --out $(@D)/full > $(@D)/full.out 2>&1 || true
	cd $(@D)/half && signoff sim signoff/vref.toml $* $(AT) --schematic --samples 0 --out ../half.run > ../half.out 2>&1 || true
	grep -q '^$* ' $(@D)/full.out && grep -q '^$* ' $(@D)/half.out
	{ echo "committed step: $$(grep '^$* ' $(@D)/full.out)"; \
	  echo "halved step:    $$(grep '^$* ' $(@D)/half.out)"; } > $@
	cat $@

clean:
	rm -rf build
