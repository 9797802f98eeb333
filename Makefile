SPEC     ?= spec/ka_dpa.tcl
NAME     := $(basename $(notdir $(SPEC)))
BUILD    := build/$(NAME)
SIZES    := $(BUILD)/sizes.tcl
TRIM     := $(BUILD)/trim.csv
LIB      := $(wildcard lib/lengthsizer/*.tcl)

export PDK_ROOT ?= /opt/pdk
export PDK      := ihp-sg13g2
KIT      := $(PDK_ROOT)/$(PDK)
XSCHEMRC := $(KIT)/libs.tech/xschem/xschemrc
MAGICRC  := $(KIT)/libs.tech/magic/ihp-sg13g2.magicrc
export KLAYOUT_PATH := $(KIT)/libs.tech/klayout

.PHONY: all cells setup sizes schematics netlists trim benches proof layout extract checks keepout spiral_check estimates characterise tap_ring wide_space power-corners views renders action floorplans test clean

all: setup cells proof checks

# everything drawn and netlisted, with no check that can refuse it
cells: sizes schematics netlists trim benches layout extract

# SET-UP
setup:
	@sh tests/setup.sh

# SIZING
sizes: $(SIZES)

$(SIZES): $(SPEC) $(LIB) bin/lengthsizer
	tclsh bin/lengthsizer size $(SPEC) -o $(BUILD)

# SCHEMATICS AND NETLISTS
CELLS    := divider carrier peaking trap tl1 tl2 tl3 carrier_inverter bias_dac dpa
BENCHES  := divider_sp carrier_ac peaking_ac dpa_sp dpa_bias dpa_pwr

schematics: build/xschem/schematics.stamp

build/xschem/schematics.stamp: $(SIZES)
	tclsh bin/lengthsizer schematic $(SIZES) -o build/xschem
	touch $@

netlists: $(CELLS:%=build/xschem/%.spice)

# xschem keeps its state in ~/.xschem, which it does not make itself
build/xschem/%.spice: build/xschem/schematics.stamp
	mkdir -p $(HOME)/.xschem
	cd build/xschem && xschem -n -s -q -x -r --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	    -o . --netlist_filename $*.spice $*.sch > $*.out 2>&1
	test -s $@

benches: build/benches/benches.stamp

# TRIM
# The peaking code search at the locked corners on xschem's netlist of the
# PA, which dpa_pwr's trim table takes. A planted fault's build keeps the
# clean build's table (make -B cells -o $(TRIM), design review finding 23).
trim: $(TRIM)

$(TRIM): build/xschem/dpa.spice $(SIZES) models/inductor2.lib
	mkdir -p build/characterise
	tclsh bin/lengthsizer trim $(SIZES) $< signoff/dpa.limits.toml -csv $@ -o build/characterise/trim \
	    > build/characterise/trim.txt.part || { cat build/characterise/trim.txt.part; exit 1; }
	mv build/characterise/trim.txt.part build/characterise/trim.txt
	cat build/characterise/trim.txt

build/benches/benches.stamp: $(SIZES) $(TRIM)
	tclsh bin/lengthsizer bench $(SIZES) $(TRIM) -o build/benches
	touch $@

# PROOF
proof: build/proof/divider.txt build/proof/cells.txt

build/proof/divider.txt: $(SIZES) build/xschem/divider.spice models/inductor2.lib
	mkdir -p build/proof
	tclsh bin/lengthsizer proof $(SIZES) build/xschem/divider.spice -o build/proof > $@.part \
	    || { cat $@.part; exit 1; }
	mv $@.part $@
	cat $@

build/proof/cells.txt: $(SIZES) $(CELLS:%=build/xschem/%.spice) models/inductor2.lib
	mkdir -p build/proof
	tclsh bin/lengthsizer check $(SIZES) build/xschem -o build/proof/cells > $@.part \
	    || { cat $@.part; exit 1; }
	mv $@.part $@
	cat $@

# LAYOUT AND EXTRACTION
# Magic exits 0 after a Tcl error in a script, hence the output checks
PYTHON_EXE ?= python3
MAGIC      := magic -dnull -noconsole -rcfile $(MAGICRC)
PORTS      := rfin out_c out_p gnd
STAGES     := carrier peaking
STAGE_PORTS := in out vcc bias cb gnd

layout: keepout build/layout/divider.gds $(STAGES:%=build/layout/%.gds)

extract: build/extracted/divider.spice $(STAGES:%=build/extracted/%.spice)

checks: spiral_check estimates characterise tap_ring wide_space

keepout: $(SIZES) layout/keepout.py layout/spirals.py
	$(PYTHON_EXE) layout/keepout.py --stretch $(SIZES)

# KLayout's start-up loads the kit's PCell library, which writes each
# preprocessed module to a fixed name in Python's temporary folder and
# deletes it again, so two builds at once (signoff builds its planted faults
# side by side) delete each other's files. Each build keeps its own folder.
build/pcells/divider.stamp: $(SIZES) layout/pcells.py layout/spirals.py
	mkdir -p build/tmp
	TMPDIR=$(CURDIR)/build/tmp klayout -zz -r layout/pcells.py -rd sizes=$(SIZES) -rd out=build/pcells
	touch $@

build/pcells/stages.stamp: $(SIZES) layout/pcells.py layout/spirals.py
	mkdir -p build/tmp/stages
	TMPDIR=$(CURDIR)/build/tmp/stages klayout -zz -r layout/pcells.py -rd sizes=$(SIZES) -rd out=build/pcells \
	    -rd group=stages
	touch $@

build/layout/divider.gds: build/pcells/divider.stamp layout/divider.tcl layout/common.tcl
	SIZES=$(SIZES) PCELLS=build/pcells OUT=build/layout $(MAGIC) layout/divider.tcl > build/pcells/divider.log 2>&1 \
	    || { cat build/pcells/divider.log; exit 1; }
	grep '^divider ' build/pcells/divider.log
	test -s $@

build/extracted/divider.spice: build/layout/divider.gds layout/extract.tcl layout/writeback.py layout/netlist_check.py
	mkdir -p build/extracted
	$(PYTHON_EXE) layout/writeback.py standin $< build/extracted/divider_standin.gds
	GDS=build/extracted/divider_standin.gds RAW=build/extracted/divider_raw.spice $(MAGIC) layout/extract.tcl \
	    > build/extracted/divider_extract.log 2>&1 || { cat build/extracted/divider_extract.log; exit 1; }
	test -s build/extracted/divider_raw.spice
	$(PYTHON_EXE) layout/writeback.py netlist $< build/extracted/divider_raw.spice $@ --ports "$(PORTS)" \
	    --ext build/extracted/ext_divider/divider.ext --emitters build/extracted/ext_divider/divider_emitters.txt
	$(PYTHON_EXE) layout/netlist_check.py $< $@ --ports "$(PORTS)"

# Magic reads an npn13G2's emitter window as a layer of its own, joined to
# no metal, and finds one emitter whatever its Nx: extract.tcl lists the net
# over each window and writeback.py mends the cards from the drawn devices
$(STAGES:%=build/extracted/%.spice): build/extracted/%.spice: build/layout/%.gds layout/extract.tcl \
    layout/writeback.py layout/netlist_check.py
	mkdir -p build/extracted
	$(PYTHON_EXE) layout/writeback.py standin $< build/extracted/$*_standin.gds
	GDS=build/extracted/$*_standin.gds CELL=$* RAW=build/extracted/$*_raw.spice $(MAGIC) layout/extract.tcl \
	    > build/extracted/$*_extract.log 2>&1 || { cat build/extracted/$*_extract.log; exit 1; }
	test -s build/extracted/$*_raw.spice
	$(PYTHON_EXE) layout/writeback.py netlist $< build/extracted/$*_raw.spice $@ --ports "$(STAGE_PORTS)" \
	    --ext build/extracted/ext_$*/$*.ext --emitters build/extracted/ext_$*/$*_emitters.txt
	$(PYTHON_EXE) layout/netlist_check.py $< $@ --ports "$(STAGE_PORTS)"

$(STAGES:%=build/layout/%.gds): build/layout/%.gds: build/pcells/stages.stamp layout/%.tcl layout/stage.tcl \
    layout/common.tcl
	SIZES=$(SIZES) PCELLS=build/pcells OUT=build/layout $(MAGIC) layout/$*.tcl > build/pcells/$*.log 2>&1 \
	    || { cat build/pcells/$*.log; exit 1; }
	grep '^$* ' build/pcells/$*.log
	test -s $@

# one closed ring of ptap contacts around every HBT of each stage, on gnd
tap_ring: $(STAGES:%=build/layout/%.gds) layout/tap_ring.py
	$(PYTHON_EXE) layout/tap_ring.py build/layout/carrier.gds
	$(PYTHON_EXE) layout/tap_ring.py build/layout/peaking.gds

wide_space: build/layout/divider.gds $(STAGES:%=build/layout/%.gds) layout/wide_space.py
	$(PYTHON_EXE) layout/wide_space.py build/layout/divider.gds
	$(PYTHON_EXE) layout/wide_space.py build/layout/carrier.gds
	$(PYTHON_EXE) layout/wide_space.py build/layout/peaking.gds

spiral_check: build/layout/divider.gds $(STAGES:%=build/layout/%.gds)
	$(PYTHON_EXE) layout/spiral_check.py $< $(SIZES) --key divider.l_shunt
	$(PYTHON_EXE) layout/spiral_check.py build/layout/carrier.gds $(SIZES) --key carrier.l1 --key carrier.l2
	$(PYTHON_EXE) layout/spiral_check.py build/layout/peaking.gds $(SIZES) --key peaking.l1 --key peaking.l2

# RF WIRES AND LAYOUT ESTIMATES
# Magic extracts no inductance, so the own corner run also takes the
# extracted netlist with each drawn RF wire put back as a series L and R
build/layout/divider_wires.txt: build/layout/divider.gds

build/extracted/divider_wired.spice: build/extracted/divider.spice build/layout/divider_wires.txt
	tclsh bin/lengthsizer wires build/extracted/divider.spice build/layout/divider_wires.txt -o $@

# The leads inside each stage that carry RF current to ground
$(STAGES:%=build/layout/%_wires.txt): build/layout/%_wires.txt: build/layout/%.gds

$(STAGES:%=build/extracted/%_wired.spice): build/extracted/%_wired.spice: build/extracted/%.spice build/layout/%_wires.txt
	tclsh bin/lengthsizer wires $< build/layout/$*_wires.txt -o $@

estimates: $(SIZES) build/layout/divider_wires.txt build/extracted/divider.spice
	tclsh bin/lengthsizer estimates $(SIZES) build/layout/divider_wires.txt build/extracted/divider.spice

# OWN CORNER RUNS
characterise: build/characterise/schematic.txt build/characterise/extracted.txt build/characterise/wired.txt \
    build/characterise/stages.txt build/characterise/stage_compare.txt build/characterise/stage_stability.txt \
    build/characterise/dpa.txt

# a corner run of one netlist; the report is kept only when every row is met
CHARACTERISE = mkdir -p build/characterise && \
	tclsh bin/lengthsizer characterise $(SIZES) $< signoff/dpa.limits.toml \
	    -o build/characterise/$(basename $(notdir $@)) > $@.part || { cat $@.part; exit 1; }; \
	mv $@.part $@; cat $@

build/characterise/schematic.txt: build/xschem/divider.spice $(SIZES) models/inductor2.lib
	$(CHARACTERISE)

build/characterise/extracted.txt: build/extracted/divider.spice $(SIZES) models/inductor2.lib
	$(CHARACTERISE)

build/characterise/wired.txt: build/extracted/divider_wired.spice $(SIZES) models/inductor2.lib
	$(CHARACTERISE)

# a report of the tool into the target, kept only when the tool passes
REPORT = mkdir -p build/characterise && tclsh bin/lengthsizer $(1) > $@.part || { cat $@.part; exit 1; }; \
	mv $@.part $@; cat $@

# both stage benches at every run, a report with no limits of its own
build/characterise/stages.txt: build/xschem/carrier.spice build/xschem/peaking.spice $(SIZES) models/inductor2.lib
	$(call REPORT,stages $(SIZES) build/xschem signoff/dpa.limits.toml -o build/characterise/stages)

# each stage bench on the extracted and wired stages beside xschem's at the
# locked corners, and from 1 to 80 GHz in both bias states on the wired
# ones; a stage whose rows miss passes only while signoff/pending lists it
STAGE_NETLISTS := $(STAGES:%=build/xschem/%.spice) $(STAGES:%=build/extracted/%.spice) \
    $(STAGES:%=build/extracted/%_wired.spice) $(SIZES) models/inductor2.lib signoff/pending

build/characterise/stage_compare.txt: $(STAGE_NETLISTS)
	$(call REPORT,stage-compare $(SIZES) build/xschem build/extracted signoff/dpa.limits.toml -wired build/extracted \
	    -pending signoff/pending -o build/characterise/stage_compare)

build/characterise/stage_stability.txt: $(STAGE_NETLISTS)
	$(call REPORT,stage-stability $(SIZES) build/xschem build/extracted signoff/dpa.limits.toml \
	    -pending signoff/pending -o build/characterise/stage_stability)

# the whole PA's small-signal and bias benches at every run, on xschem's
# netlist; dpa_sp takes its peaking code from the trim table, where the
# library runs find tt's row, and its gain at tt must agree with the first
# step of the trim table's own staircase at tt
build/characterise/dpa.txt: build/xschem/dpa.spice $(SIZES) $(TRIM) models/inductor2.lib
	$(call REPORT,dpa $(SIZES) $< signoff/dpa.limits.toml $(TRIM) -o build/characterise/dpa)

# the power staircases: signoff runs dpa_pwr at the locked corners and
# samples, so `make` does not repeat it; power-corners searches and runs all
# eleven runs with the wide steps up to 8 dBm in every staircase, outside
# `make`
power-corners: build/characterise/power_all.txt

build/characterise/power_all.txt: build/xschem/dpa.spice $(SIZES) models/inductor2.lib
	$(call REPORT,power $(SIZES) $< signoff/dpa.limits.toml -o build/characterise/power_all -all)

# COMMITTED VIEWS
views: schematics benches
	cp $(CELLS:%=build/xschem/%.sch) $(CELLS:%=build/xschem/%.sym) xschem/
	cp $(BENCHES:%=build/benches/%.sp) benches/
	$(MAKE) --no-print-directory renders action floorplans

# pictures of the drawn stages for the layout note
floorplans: $(STAGES:%=doc/views/%_floorplan.png)

doc/views/%_floorplan.png: build/layout/%.gds layout/render.py
	$(PYTHON_EXE) layout/render.py $< $@ --width 1600

# The Doherty action at tt and f0, drawn from the log of signoff's dpa_pwr
# run at tt (after `signoff run`); gnuplot comes from Debian where missing
ACTION_LOG ?= build/signoff/dpa/spec/dpa_pwr/tt/run.log

action: doc/views/doherty_action_tt.png

doc/views/doherty_action_tt.dat: $(ACTION_LOG) $(SIZES)
	tclsh bin/lengthsizer action-data $(SIZES) $(ACTION_LOG) > $@.part
	mv $@.part $@

doc/views/doherty_action_tt.png: doc/views/doherty_action_tt.dat doc/views/doherty_action.gp
	command -v gnuplot >/dev/null 2>&1 || { apt-get update -qq && apt-get install -y -qq gnuplot-nox >/dev/null; }
	gnuplot -e "data='$<'; out='$@.part'" doc/views/doherty_action.gp
	mv $@.part $@

# SVG exports of the committed schematics. xschem writes SVG with no display;
# the image is sized to the extent of the instances and wires at one pixel a
# unit, so that zoom_full fills it. The kit's xschemrc sets autotrim_wires,
# which merges wires that continue one another in a straight line when the
# schematic loads; we clear it so that every wire of the .sch is drawn as its
# own segment and the render can be counted against the schematic.
renders: $(CELLS:%=doc/schematics/%.svg)

EXTENT = awk '/^N / {x[++n] = $$2; y[n] = $$3; x[++n] = $$4; y[n] = $$5} /^C / {x[++n] = $$3; y[n] = $$4} \
    END {a = b = x[1]; c = d = y[1]; \
        for (i in x) {a = x[i] < a ? x[i] : a; b = x[i] > b ? x[i] : b; c = y[i] < c ? y[i] : c; d = y[i] > d ? y[i] : d}; \
        print b - a + 400, d - c + 400}'

doc/schematics/%.svg: xschem/%.sch
	mkdir -p doc/schematics $(HOME)/.xschem
	cd xschem && xschem -x -q -r --rcfile $(XSCHEMRC) --tcl 'set dark_colorscheme 0; set autotrim_wires 0' \
	    --command "xschem print svg $(CURDIR)/$@.part $$($(EXTENT) $*.sch)" $*.sch > $(CURDIR)/$@.log 2>&1 \
	    || { cat $(CURDIR)/$@.log; exit 1; }
	test -s $@.part
	{ echo '<!-- Generated by make views from xschem/$*.sch; do not edit -->'; sed '/^<?xml/d' $@.part; } > $@
	rm -f $@.part $@.log

# TESTS
test: setup
	tclsh tests/all.tcl

clean:
	rm -rf build
