export PDK_ROOT ?= /opt/pdk
export PDK ?= ihp-sg13g2

CELLS := bedro_bias bedro_mirror bedro_comparator bedro_timing bedro_latch
NETLISTS := $(CELLS:%=build/xschem/%.spice) $(CELLS:%=build/xschem/lvs/%.spice)
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc
XSCHEM_TCL := set top_is_subckt 1; set undo_type memory

.PHONY: all netlists layout rules pictures test clean

all: netlists layout gmid

netlists: $(NETLISTS) build/logic/bedro_ready.spice build/logic/steady.ic

# xschem exits 1 with no netlist when HOME lacks .xschem
build/xschem/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	$(XSCHEM) --tcl '$(XSCHEM_TCL)' -o $(@D) $<
	@grep -q '^\.subckt $*' $@ || { echo "netlist of $* has no .subckt"; rm -f $@; exit 1; }

# the same schematic for lvs, without the wire estimates, which carry lvs_ignore
build/xschem/lvs/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	$(XSCHEM) --tcl '$(XSCHEM_TCL); set lvs_ignore 1' -o $(@D) $<
	@grep -q '^\.subckt $*' $@ || { echo "lvs netlist of $* has no .subckt"; rm -f $@; exit 1; }

# start-up logic as kit cells for the transistor-level top
STDCELL_SPICE := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

build/logic/bedro_ready.v: logic/bedro_ready.sv logic/synth.tcl
	@mkdir -p $(@D)
	TMPDIR=/tmp yosys -q -l build/logic/synth.log -c logic/synth.tcl

build/logic/bedro_ready.spice: build/logic/bedro_ready.v logic/spice.py
	python3 logic/spice.py $< $(STDCELL_SPICE) $@

# running state of the logic for the steady start of the whole-circuit benches
build/logic/steady.ic: build/logic/bedro_ready.spice logic/steady.py
	python3 logic/steady.py $< $(STDCELL_SPICE) $@

# drawn cells, each from its own klayout script
LAYOUTS := bedro_comparator bedro_mirror bedro_timing bedro_bias bedro_latch
GDS := $(LAYOUTS:%=build/gds/%.gds)
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

layout: $(GDS)

build/gds/%.gds: layout/%.py
	@mkdir -p $(@D)
	$(KLAYOUT) -rd output=$@ -r $<
	@test -s $@ || { echo "layout script $< wrote no $@"; exit 1; }

rules: $(GDS) build/gds/bedro.gds
	python3 layout/rules.py $(GDS) build/gds/bedro.gds

# the macro: the drawn leaves and the logic row's kit cells placed and wired by one script. it stays
# out of LAYOUTS, which make test loops over
MACRO_LEAVES := bedro_comparator bedro_mirror bedro_timing bedro_bias bedro_latch

build/gds/bedro.gds: layout/bedro.py $(MACRO_LEAVES:%=build/gds/%.gds) build/logic/bedro_ready.spice
	@mkdir -p $(@D)
	$(KLAYOUT) -rd output=$@ -r layout/bedro.py
	@test -s $@ || { echo "layout script layout/bedro.py wrote no $@"; exit 1; }

# lvs netlist of the macro: the top without its wire estimates, then every subcircuit under it
build/lvs/bedro.spice: spice/bedro.spice $(CELLS:%=build/xschem/lvs/%.spice) build/logic/bedro_ready.spice
	@mkdir -p $(@D)
	sed '/^xwires /d' spice/bedro.spice > $@
	cat $(CELLS:%=build/xschem/lvs/%.spice) build/logic/bedro_ready.spice >> $@

.PHONY: macro
macro: build/gds/bedro.gds build/lvs/bedro.spice build/lef/bedro.lef

# pictures of the drawn cells for the documents, committed
pictures: $(LAYOUTS:%=doc/%.png)

doc/%.png: build/gds/%.gds layout/picture.py
	$(KLAYOUT) -rd gds=$< -rd png=$@ -r layout/picture.py

doc/bedro.png: build/gds/bedro.gds layout/picture.py
	$(KLAYOUT) -rd gds=$< -rd png=$@ -rd width=1400 -r layout/picture.py

# abstracts for the level above, built and never committed
# LEF_PINS takes the place of the bedro pin table for a leaf (--pin out:output:Metal3 and so on)
build/lef/%.lef: build/gds/%.gds layout/lef.py
	@mkdir -p $(@D)
	python3 layout/lef.py $(LEF_PINS) $< $@

clean:
	rm -rf build

JOBS ?= $(shell nproc)
# the schematic view: every leaf as its schematic with its wire estimates
SCHEMATIC_VIEW := -D drawn= -D 'netlist=build/xschem/{cell}.spice'
# the two views of bedro.toml run side by side, the extracted core on five eighths of the cores,
# because its runs fall back to the tight step control more often
EXTRACTED_JOBS := $(shell echo $$(( ($(JOBS) * 5 + 4) / 8 )))
SCHEMATIC_JOBS := $(shell echo $$(( $(JOBS) - $(EXTRACTED_JOBS) > 0 ? $(JOBS) - $(EXTRACTED_JOBS) : 1 )))

.PHONY: gmid osc unit coefficients
gmid:
	$(MAKE) -f sizing/gmid.mk

# main job: the whole circuit at the typical corner, with the drawn cells' layouts that it extracts
osc: netlists layout
	signoff sim signoff/bedro.toml osc --corner tt

unit:
	python3 -m pytest -q tests

# drawn blocks and the macro side by side on a sixth of the cores each, then the whole oscillator on
# their extracted netlists and on the schematics side by side, so that no more ngspice runs than
# cores go at once
DRAWN_JOBS := $(shell echo $$(( $(JOBS) / 6 > 0 ? $(JOBS) / 6 : 1 )))

test: netlists layout gmid rules unit macro
	pids=; for cell in $(LAYOUTS) bedro_macro; do \
		signoff run signoff/$$cell.toml -j $(DRAWN_JOBS) > build/signoff_$$cell.log 2>&1 & pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for cell in $(LAYOUTS) bedro_macro; do cat build/signoff_$$cell.log; done; \
	test $$status -eq 0
	signoff run signoff/bedro.toml -j $(EXTRACTED_JOBS) > build/signoff_extracted.log 2>&1 & extracted=$$!; \
	signoff run signoff/bedro.toml $(SCHEMATIC_VIEW) -j $(SCHEMATIC_JOBS) --out build/signoff/bedro_schematic \
		> build/signoff_schematic.log 2>&1; schematic=$$?; \
	wait $$extracted; extracted=$$?; \
	cat build/signoff_extracted.log build/signoff_schematic.log; \
	test $$extracted -eq 0 && test $$schematic -eq 0

# typical-corner model coefficients for the logic testbench, committed as generated
coefficients: netlists layout
	signoff sim signoff/bedro.toml model --corner tt --out runs/coefficients
	cp runs/coefficients/spec/model/tt/bedro_coefficients.svh model/bedro_coefficients.svh

# runs recorded in doc/design_review.rst, kept out of CI
CROSSINGS := ss_cold_hv,ff_hot_lv,ss_bcs,ff_wcs
.PHONY: outside crossings mismatch200
crossings: netlists layout
	signoff sim benches/crossings.toml bias gain osc --corner $(CROSSINGS) --samples 0 -j $(JOBS) --out runs/crossings; \
	status=$$?; \
	signoff sim benches/crossings.toml offset mirrormc --corner $(CROSSINGS) --samples 30 -j $(JOBS) --out runs/crossings_mismatch \
	&& exit $$status

# 200 fixed-seed samples of the whole circuit at tt
mismatch200: netlists layout
	signoff sim signoff/bedro.toml mismatch --corner tt --samples 200 -j $(JOBS) --out runs/mismatch200

outside: netlists
	signoff sim benches/outside_ci.toml mirrormc --corner tt
	for corner in tt ss_cold ff_hot; do signoff sim benches/outside_ci.toml late --corner $$corner || exit 1; done

# model sweeps of the three corners, every code on transistors, and the datasheet plots from both
.PHONY: model-records allcodes corner-records plots
model-records: netlists layout
	signoff sim signoff/bedro.toml model --corner tt,ss_cold,ff_hot -j 3 --out runs/model_corners
	python3 model/records.py runs/model_corners runs/records

allcodes: netlists layout
	signoff sim benches/records.toml allcodes --corner tt --out runs/allcodes

# supply current with en high and low, the leakage of each leaf and the slow supply ramp, at every corner
build/records/bedro_leaves.spice: spice/bedro.spice benches/leaves.py
	@mkdir -p $(@D)
	python3 benches/leaves.py $< $@

corner-records: netlists layout build/records/bedro_leaves.spice
	signoff sim benches/records.toml current disabled leakage slowramp --corner tt,ss_cold,ff_hot -j 6 --out runs/corner_records

# matplotlib comes from the system where it is installed and from PyPI into build/plots otherwise,
# since a fresh machine has neither it nor a user site to install it in
PLOTS_PYTHON := build/plots/bin/python3

$(PLOTS_PYTHON):
	python3 -m venv --system-site-packages build/plots
	$(PLOTS_PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib || { rm -rf build/plots; exit 1; }

plots: pictures $(PLOTS_PYTHON)
	$(PLOTS_PYTHON) model/plots.py runs/records runs/allcodes/spec/allcodes/tt/allcodes.csv doc
