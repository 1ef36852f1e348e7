# drylay build

export PDK := ihp-sg13g2
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PYTHONPATH := $(CURDIR)

PYTHON ?= python3
KLAYOUT ?= klayout
SIZES := design/comparator.toml
CELLS := cc_pair cc_pair_plain res_array res_array_plain
GDS := $(CELLS:%=build/gds/%.gds)
NETLISTS := $(CELLS:%=build/netlists/%.spice)

.PHONY: all gds netlists update-netlists test signoff clean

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

signoff: all
	signoff run signoff/comparator.toml

clean:
	rm -rf build
