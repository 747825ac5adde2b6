# ============================================================================
# Makefile: views, tests and sign-off of the cells
# ============================================================================

CARGO    ?= cargo
PYTHON   ?= $(or $(PYTHON_EXE),python3)
REFCELLS := target/debug/refcells

.PHONY: all views test unit signoff clean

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

unit: views
	$(CARGO) test --workspace --locked
	$(PYTHON) -m unittest discover -s tests/klayout

# The pending list is printed whatever the verdict, and the verdict's status
# is what make returns.
signoff: views
	@status=0; signoff run signoff/vref.toml || status=$$?; \
	echo; echo "Open items (signoff/pending):"; grep -v '^#' signoff/pending | grep -v '^$$'; \
	exit $$status

test: unit signoff

clean:
	rm -rf build
