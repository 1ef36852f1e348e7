# drylay build

export PDK := ihp-sg13g2
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PYTHONPATH := $(CURDIR)

PYTHON ?= python3
KLAYOUT ?= klayout
# the kit's PCell library writes each PCell's code to a fixed name in the temporary folder while it
# loads, so two KLayout runs at once (make -j) can remove each other's file and leave one without the
# library; each run gets a temporary folder of its own
KLAYOUT_RUN = tmp=$$(mktemp -d); trap 'rm -rf "$$tmp"' EXIT; TMPDIR="$$tmp" $(KLAYOUT)
OPENVAF ?= openvaf
SIGNOFF ?= signoff
SIZES := design/comparator.toml
CELLS := cc_pair cc_pair_plain tail_mirror tail_mirror_plain load_array load_array_plain res_array res_array_plain out_pair out_pair_plain out_mirror out_mirror_plain bias_mirror bias_mirror_plain bias_nmos startup_pmos inverters comparator
# cells with a netlist and no layout yet
SCHEMATICS := load_array_no_feedback comparator_no_feedback
# the second ring's cells, from its own sizing table
AGC_SIZES := design/agc.toml
AGC_CELLS := r2r_ladder r2r_ladder_plain gain_decoder attenuator follower_pair follower_pair_plain driver_mirror driver_mirror_plain vga_driver
AGC_GDS := $(AGC_CELLS:%=build/gds/%.gds)
AGC_NETLISTS := $(AGC_CELLS:%=build/netlists/%.spice)
GDS := $(CELLS:%=build/gds/%.gds) $(AGC_GDS)
NETLISTS := $(CELLS:%=build/netlists/%.spice) $(SCHEMATICS:%=build/netlists/%.spice) $(AGC_NETLISTS)
# blocks handed over with a LEF abstract
VIEWS := build/views/comparator.lef
PACKAGES := build/.python-packages
MODEL := build/comparator.osdi
EXTRACTED := build/extracted/comparator.spice

.PHONY: all packages gds netlists views model extracted update-netlists update-views test checks rings straps centroid hand-analysis-tt no-feedback model-trips picture plots signoff clean

all: packages gds netlists views model

# install drylay and its test packages once, and again when pyproject.toml changes
packages: $(PACKAGES)

$(PACKAGES): pyproject.toml
	$(PYTHON) -m pip install -e '.[test]'
	@mkdir -p build && touch $@

gds: $(GDS)

netlists: $(NETLISTS)

build/gds/%.gds: $(SIZES) drylay/*.py
	@mkdir -p build/gds
	$(KLAYOUT_RUN) -zz -r drylay/build.py -rd cells=$* -rd sizes=$(SIZES) -rd out=build/gds

build/netlists/%.spice: $(SIZES) drylay/netlist.py drylay/sizing.py
	$(PYTHON) -m drylay.netlist --sizes $(SIZES) --out build/netlists $*

$(AGC_GDS): build/gds/%.gds: $(AGC_SIZES) drylay/*.py
	@mkdir -p build/gds
	$(KLAYOUT_RUN) -zz -r drylay/build.py -rd cells=$* -rd sizes=$(AGC_SIZES) -rd out=build/gds

$(AGC_NETLISTS): build/netlists/%.spice: $(AGC_SIZES) drylay/netlist.py drylay/sizing.py
	$(PYTHON) -m drylay.netlist --sizes $(AGC_SIZES) --out build/netlists $*

# the Verilog-A model, compiled for ngspice's pre_osdi
model: $(MODEL)

$(MODEL): views/comparator.va
	@mkdir -p build
	$(OPENVAF) views/comparator.va -o $@

# the comparator's extracted netlist, which sign-off simulates and the model check compares against
extracted: $(EXTRACTED)

$(EXTRACTED): build/gds/comparator.gds netlists/comparator.spice
	$(SIGNOFF) extract signoff/comparator.toml comparator

# copy fresh netlists over the committed ones after a change of the sizing table
update-netlists: netlists
	cp $(NETLISTS) netlists/

views: $(VIEWS)

build/views/%.lef: build/gds/%.gds drylay/lef.py drylay/netlist.py drylay/tech.py
	@mkdir -p build/views
	$(PYTHON) -m drylay.lef $< $* --out $@

# copy fresh LEF abstracts over the committed ones after a change of the layout
update-views: views
	cp $(VIEWS) views/

test: all
	$(PYTHON) -m pytest -v tests
	$(MAKE) --no-print-directory checks rings straps centroid hand-analysis-tt no-feedback model-trips

# the followers' bodies, for the ring and strap checks of the cells that hold them
bodies = $$(case $(1) in follower_pair*|vga_driver) echo --body OUTP --body OUTN;; esac)

# guard-ring check on every cell with MOS devices, all of them before the verdict
RING_CELLS := $(filter-out res_array% r2r_ladder%,$(CELLS) $(AGC_CELLS))
rings: gds
	@status=0; for cell in $(RING_CELLS); do $(PYTHON) -m drylay.checks.rings build/gds/$$cell.gds $$cell $(call bodies,$$cell) || status=1; done; exit $$status

# every ring's metal to its cell's own VSS or VDD label, on every built cell, all of them before the verdict
straps: gds
	@status=0; for cell in $(CELLS) $(AGC_CELLS); do $(PYTHON) -m drylay.checks.straps build/gds/$$cell.gds $$cell $(call bodies,$$cell) || status=1; done; exit $$status

# common centre of each matched group
centroid: gds
	$(PYTHON) -m drylay.checks.centroid build/gds/cc_pair.gds cc_pair --netlist netlists/cc_pair.spice --group M1,M2
	$(PYTHON) -m drylay.checks.centroid build/gds/tail_mirror.gds tail_mirror --netlist netlists/tail_mirror.spice --group MTD,MT
	$(PYTHON) -m drylay.checks.centroid build/gds/load_array.gds load_array --netlist netlists/load_array.spice \
		--group M3,M4 --group M5,M6 --group M3+M5,M4+M6
	$(PYTHON) -m drylay.checks.centroid build/gds/out_pair.gds out_pair --netlist netlists/out_pair.spice --group M7,M8
	$(PYTHON) -m drylay.checks.centroid build/gds/out_mirror.gds out_mirror --netlist netlists/out_mirror.spice --group M9,M10
	$(PYTHON) -m drylay.checks.centroid build/gds/bias_mirror.gds bias_mirror --netlist netlists/bias_mirror.spice \
		--group MB4,MB3+MB5
	$(PYTHON) -m drylay.checks.centroid build/gds/comparator.gds comparator \
		--netlist netlists/comparator.spice netlists/cc_pair.spice netlists/tail_mirror.spice netlists/load_array.spice netlists/res_array.spice \
		--group M1,M2 --group MTD,MT --group M3,M4 --group M5,M6 --group M3+M5,M4+M6 --group M7,M8 --group M9,M10 --group MB4,MB3+MB5

# the own geometry checks on every built cell
checks: gds
	@status=0; for cell in $(CELLS) $(AGC_CELLS); do \
		$(PYTHON) -m drylay.checks.latchup build/gds/$$cell.gds $$cell || status=1; \
		$(PYTHON) -m drylay.checks.wide_space build/gds/$$cell.gds $$cell || status=1; \
	done; exit $$status

# hand analysis against the core sweep, tt column only
hand-analysis-tt:
	$(PYTHON) study/hand_analysis/hand_analysis.py --points tt

# core trips of the no-feedback comparator at INN, tt, 27 C, 3.3 V
no-feedback: netlists
	$(PYTHON) -m drylay.checks.no_feedback

# picture of the block for the design notes
picture: build/gds/comparator.gds
	$(KLAYOUT_RUN) -zz -r doc/picture.py -rd gds=build/gds/comparator.gds -rd out=doc/comparator.png -rd width=900

# trips and delays of the Verilog-A model against the extracted comparator at tt
model-trips: model extracted
	$(PYTHON) -m drylay.checks.model

# plots of the datasheet, on the extracted comparator at tt, 27 C, 3.3 V
plots: all extracted
	$(PYTHON) doc/plots.py

signoff: all
	signoff run signoff/comparator.toml
	signoff run signoff/agc.toml

clean:
	rm -rf build
