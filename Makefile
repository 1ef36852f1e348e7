# drylay build

export PDK := ihp-sg13g2
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PYTHONPATH := $(CURDIR)

PYTHON ?= python3
KLAYOUT ?= klayout
SIZES := design/comparator.toml
CELLS := cc_pair cc_pair_plain
GDS := $(CELLS:%=build/gds/%.gds)
NETLISTS := $(CELLS:%=build/netlists/%.spice)

.PHONY: all gds netlists update-netlists test checks signoff clean

all: gds netlists

gds: $(GDS)

netlists: $(NETLISTS)

build/gds/%.gds: $(SIZES) drylay/*.py
	@mkdir -p build/gds
	$(KLAYOUT) -zz -r drylay/build.py -rd cells=$* -rd sizes=$(SIZES) -rd out=build/gds

build/netlists/%.spice: $(SIZES) drylay/netlist.py drylay/sizing.py
	$(PYTHON) -m drylay.netlist --sizes $(SIZES) --out build/netlists $*

# copy fresh netlists over the committed ones after a change of the sizing table
update-netlists: netlists
	cp $(NETLISTS) netlists/

test: all
	$(PYTHON) -m pytest -v tests
	$(MAKE) --no-print-directory checks

# the own geometry checks on every built cell
checks: gds
	@status=0; for cell in $(CELLS); do \
		$(PYTHON) -m drylay.checks.latchup build/gds/$$cell.gds $$cell || status=1; \
		$(PYTHON) -m drylay.checks.wide_space build/gds/$$cell.gds $$cell || status=1; \
	done; exit $$status

signoff: all
	signoff run signoff/comparator.toml

clean:
	rm -rf build
