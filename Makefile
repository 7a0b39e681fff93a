XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES := lna trim_dac mixer ota bias
NETLISTS := $(LEAVES:%=build/netlist/%.spice) build/netlist/lna_probe.spice
PYTHON ?= python3

.PHONY: all netlists test receiver signoff crossings compare datasheet layout clean

all: netlists

netlists: $(NETLISTS)

# xschem exits 1 with no netlist when HOME has no .xschem folder
build/netlist/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p $(@D) $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(abspath $(@D)) -N $(@F) $*.sch
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }

# The LNA with its CS replica loop opened at M6's gate, for the replica loop bench.
build/netlist/lna_probe.spice: build/netlist/lna.spice
	sed -e 's/^\.subckt lna /.subckt lna_probe /' -e '/^\.subckt lna_probe/s/$$/ vb2 gate6/' \
	  -e 's/^XM6 idac vb2 /XM6 idac gate6 /' $< > $@
	@grep -q '^XM6 idac gate6 ' $@ && grep -q '^\.subckt lna_probe .* vb2 gate6$$' $@ || { echo "lna_probe: M6 not found in $<"; rm -f $@; exit 1; }

test:
	$(PYTHON) -m pytest -q tests

receiver: netlists layout
	signoff sim signoff/tuprx.toml receiver --corner tt

signoff: netlists layout
	signoff run signoff/rf_core.toml
	signoff run signoff/tuprx.toml

clean:
	rm -rf build

# LAYOUT
# Magic draws each cell from its script, run from here into build/layout;
# rf_core's script writes its GDS too. KLayout plots the core and tables
# its DC paths.
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/netlist/rf_core.spice build/layout/rf_core.gds doc/rf_core_layout.png doc/rf_core_dc_paths.md

# rf_core's schematic for LVS: its leaves, then the core, in one file
build/netlist/rf_core.spice: build/netlist/lna.spice build/netlist/trim_dac.spice \
  build/netlist/mixer.spice spice/rf_core.spice
	cat $^ > $@

build/layout/%.mag: layout/%.tcl layout/draw.tcl
	rm -f $@
	$(MAGIC) $< < /dev/null
	@test -s $@ || { echo "$< wrote no $@"; exit 1; }

build/layout/rf_core.mag: build/layout/lna.mag build/layout/trim_dac.mag build/layout/mixer.mag

build/layout/rf_core.gds: build/layout/rf_core.mag
	@test -s $@ || { echo "no $@"; exit 1; }

doc/rf_core_layout.png: build/layout/rf_core.gds layout/plot.py
	klayout -zz -rd gds=$< -rd png=$@ -r layout/plot.py

# Each DC path's cuts and widths counted in the GDS against its current at
# code 31 and ff_hot; stops on a path over the kit's limits.
doc/rf_core_dc_paths.md: build/layout/rf_core.gds layout/dc_paths.py
	klayout -zz -rd gds=$< -rd md=$@ -r layout/dc_paths.py > /dev/null

# CROSSINGS
# Outside CI: each block's shortest bench once at the corner crossings that
# the ranges allow. lna and trim hold the lna and trim_dac, tia_loop the
# mixer and ota, receiver the bias.
CROSSINGS := ff_hot_low_supply,ss_cold_passives_low,ss_hot_passives_low,ff_cold_passives_high,ff_hot_passives_high

crossings: netlists layout
	signoff sim benches/crossings.toml lna trim tia_loop receiver --corner $(CROSSINGS) --samples 0 \
	  --out build/signoff/crossings

# MODEL AGAINST TRANSISTORS
# Outside CI, at tt: an IF sweep of one tone from 1 to 100 MHz and one
# two-tone test on the whole receiver, each against the model at its code.
COMPARE := roll_off_1mhz roll_off_5mhz roll_off_10mhz roll_off_20mhz roll_off_50mhz roll_off_100mhz two_tone

compare: netlists layout
	signoff sim benches/compare.toml $(COMPARE) --corner tt -j 7 --out build/signoff/compare

# DATASHEET
# Outside CI, after `make signoff` and `make compare`: the datasheet's plots and
# generated tables from those runs' folders. Matplotlib only serves this.
DOCVENV := build/venv-doc

$(DOCVENV)/bin/python:
	python3 -m venv $(DOCVENV)
	$(DOCVENV)/bin/pip install -q --disable-pip-version-check numpy matplotlib

datasheet: $(DOCVENV)/bin/python
	$(DOCVENV)/bin/python -m tuprx.datasheet
