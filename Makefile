CELLS := raiband_tank raiband_varactor raiband_bank raiband_bias raiband_divider
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := $(patsubst layout/%.tcl,build/layout/%.gds,$(wildcard layout/raiband_*.tcl))

.PHONY: all netlists layout symbols test run pushing-compare clean
.NOTPARALLEL:

all: netlists layout cal-cosim cal-tb

include mk/cal.mk

netlists: $(NETLISTS)

# xschem runs need a HOME with an .xschem folder, or they can exit 1 with no netlist
build/xschem/%.spice: xschem/%.sch
	mkdir -p build/xschem build/home/.xschem
	HOME=$(CURDIR)/build/home xschem -n -s -q -x --rcfile $(XSCHEMRC) -o $(CURDIR)/build/xschem \
	  --tcl 'set undo_type memory' $<
	test -s $@

layout: $(LAYOUTS)

# each script draws one block with the kit's device generators and writes its GDS
build/layout/%.gds: layout/%.tcl
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/layout/$*.log 2>&1
	test -s $@

# symbols are generated from the schematics' pins, and say so in a text of their own
symbols: $(CELLS:%=xschem/%.sym)

xschem/%.sym: xschem/%.sch
	mkdir -p build/home/.xschem
	HOME=$(CURDIR)/build/home xschem -n -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
	  --command 'xschem make_symbol; xschem exit closewindow' $<
	echo 'T {generated from $*.sch by make symbols} -130 60 0 0 0.15 0.15 {}' >> $@

test: all
	tclsh tests/measure.test
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

run: all
	signoff sim signoff/raiband.toml whole --corner tt

# the same bench on a copy of the netlists with M13 taken out of the bias block
build/nom13/%.spice: build/xschem/%.spice
	mkdir -p build/nom13
	sed '/^XM13 /,/^[^+]/{/^XM13 /d;/^+/d}' $< > $@
	if [ $* = raiband_bias ]; then grep -q '^XM13 ' $< && ! grep -q '^XM13 ' $@; fi

# a missed row does not stop the comparison, which is a report
pushing-compare: all $(CELLS:%=build/nom13/%.spice)
	mkdir -p build/pushing
	-signoff sim signoff/raiband.toml pushing --corner ss_cold,tt,ff_hot --samples 0 \
	  --out build/pushing/with_m13 > build/pushing/with_m13.log 2>&1
	-signoff sim signoff/raiband.toml pushing --corner ss_cold,tt,ff_hot --samples 0 \
	  --out build/pushing/without_m13 -D netlists=build/nom13 > build/pushing/without_m13.log 2>&1
	@for case in with_m13 without_m13; do echo "$$case:"; grep '^pushing ' build/pushing/$$case.log \
	  | sed 's/:.*end_to_end_mhz_per_v=/: end to end /; s/, mhz_per_v=/ MHz\/V, worst step /; s/$$/ MHz\/V/'; done

clean:
	rm -rf build
