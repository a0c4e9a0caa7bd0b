# hub-regfile-slices: `make` builds every view and runs sign-off; `make test` runs the tests.
# Only a last line SIGNOFF PASS from `signoff run` is signed off (see README.md).

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/rfslices.toml

# The cell lists live in rfslices/cells.py.
SLICES := $(shell $(PYTHON) -m rfslices cells slices)
ARRAYS := $(shell $(PYTHON) -m rfslices cells arrays)
ifeq ($(strip $(SLICES)),)
$(error `$(PYTHON) -m rfslices cells slices` listed no slice)
endif
CELLS := $(SLICES) $(ARRAYS)

SRC := template.toml $(wildcard rfslices/*.py rfslices/slices/*.py rfslices/magic/*.tcl)
GDS := $(CELLS:%=build/gds/%.gds)
BUILT_LEF := $(CELLS:%=build/lef/%.lef)

.PHONY: all views gds lef update-views docs signoff extract test clean
.DELETE_ON_ERROR:

all: views signoff

views: gds lef build/docs/template.md

gds: $(GDS)
lef: $(BUILT_LEF)

build/gds/%.gds: $(SRC)
	$(PYTHON) -m rfslices gds $*

# A tiled array is drawn from the slices' GDS.
$(ARRAYS:%=build/gds/%.gds): $(SLICES:%=build/gds/%.gds)

build/lef/%.lef: build/gds/%.gds rfslices/lef.py
	$(PYTHON) -m rfslices lef $*

build/docs/template.md: $(SRC) build/gds/rfs_tap_edge.gds build/gds/rfs_dice_bit.gds
	$(PYTHON) -m rfslices template-doc --out $@

# Copies the views just built over the committed ones (lef/, docs/template.md). Signoff's
# `rebuilt` check compares the two, so run this before committing a change to a view.
update-views: views
	cp $(BUILT_LEF) lef/
	cp build/docs/template.md docs/template.md

docs: build/docs/template.md

signoff: views
	$(SIGNOFF) run $(CONFIG)

extract: views
	$(SIGNOFF) extract $(CONFIG) $(CELLS)

test:
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
