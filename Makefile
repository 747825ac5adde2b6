# ============================================================================
# Makefile: views, tests and sign-off of the cells
# ============================================================================

.DELETE_ON_ERROR:

CARGO    ?= cargo
PYTHON   ?= $(or $(PYTHON_EXE),python3)
REFCELLS := target/debug/refcells

.PHONY: all views test unit doctest doctest-fault signoff review clean

all: views

# ----------------------------------------------------------------------------
# Views
# ----------------------------------------------------------------------------

views:
	$(CARGO) build --locked --bin refcells
	$(REFCELLS) build

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

unit: views doctest doctest-fault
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

# The pending list is printed whatever the verdict, and the verdict's status
# is what make returns.
signoff: views
	@status=0; signoff run signoff/vref.toml || status=$$?; \
	echo; echo "Open items (signoff/pending):"; grep -v '^#' signoff/pending | grep -v '^$$'; \
	exit $$status

test: unit signoff

# ----------------------------------------------------------------------------
# Review runs, outside CI
# ----------------------------------------------------------------------------

SPICEINIT := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit
REVIEW    := $(basename $(notdir $(wildcard benches/review/*.sp)))

review: $(REVIEW:%=build/review/%/run.out)

build/review/%/run.out: benches/review/%.sp
	mkdir -p $(@D)
	cp $< $(SPICEINIT) $(@D)/
	cd $(@D) && PDK=ihp-sg13g2 ngspice -b $(notdir $<) > run.out 2>&1
	grep -E '^[a-z0-9_]+ = ' $@

clean:
	rm -rf build
