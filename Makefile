CELLS := raiband_tank raiband_varactor raiband_bank raiband_bias raiband_divider
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN := raiband_tank raiband_varactor raiband_bank raiband_bias
LAYOUTS := $(DRAWN:%=build/layout/%.gds)

.PHONY: all netlists layout reduced layout-png symbols test run model-params pushing-compare crossed-corners timestep-compare \
  settled-compare fold-sweep startup-mismatch pushing-fast-mismatch cpu-table clean
.NOTPARALLEL:

all: netlists layout reduced cal-cosim cal-tb model-tb

include mk/cal.mk
include mk/model.mk
include mk/datasheet.mk
include mk/flow.mk

netlists: $(NETLISTS)

# xschem runs need a HOME with an .xschem folder, or they can exit 1 with no netlist
build/xschem/%.spice: xschem/%.sch
	mkdir -p build/xschem build/home/.xschem
	HOME=$(CURDIR)/build/home xschem -n -s -q -x --rcfile $(XSCHEMRC) -o $(CURDIR)/build/xschem \
	  --tcl 'set undo_type memory' $<
	test -s $@

layout: $(LAYOUTS)

# each script draws one block with the kit's device generators and writes its GDS
build/layout/%.gds: layout/%.tcl layout/draw.tcl
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/layout/$*.log 2>&1
	test -s $@

# the benches simulate the extraction with its parallel fingers and filter segments merged
reduced: $(DRAWN:%=build/reduced/%.spice)

# the bias block's couplings under 1 fF go to ground; the blocks on the tank keep every coupling,
# because the bank's off switches hold their nodes only through weak pull-ups
LEAST_COUPLING_raiband_bias := 1e-15

build/reduced/%.spice: build/layout/%.gds build/xschem/%.spice layout/reduce.tcl
	mkdir -p build/reduced
	signoff extract signoff/$*.toml $* > build/reduced/$*.log 2>&1 || { tail -20 build/reduced/$*.log; exit 1; }
	tclsh layout/reduce.tcl build/extracted/$*.spice $@ $(or $(LEAST_COUPLING_$*),0)

# the drawn blocks side by side, as doc/raiband_core.png
layout-png: layout
	$(PYTHON_EXE) layout/core_png.py $(LAYOUTS) doc/raiband_core.png

# symbols are generated from the schematics' pins, and say so in a text of their own
symbols: $(CELLS:%=xschem/%.sym)

xschem/%.sym: xschem/%.sch
	mkdir -p build/home/.xschem
	HOME=$(CURDIR)/build/home xschem -n -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
	  --command 'xschem make_symbol; xschem exit closewindow' $<
	echo 'T {generated from $*.sch by make symbols} -130 60 0 0 0.15 0.15 {}' >> $@

test: all
	tclsh tests/measure.test
	tclsh tests/tank.test
	tclsh tests/reduce.test
	tclsh tests/model.test
	tclsh tests/datasheet.test
	tclsh tests/cpu.test
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

run: all
	signoff sim signoff/raiband.toml whole --corner tt

# the same bench on a copy of the netlists with M13 taken out of the bias block, in the schematic and
# in the reduced extraction that the benches simulate, where M13 is found by its nets
build/nom13/%.spice: build/xschem/%.spice
	mkdir -p build/nom13
	sed '/^XM13 /,/^[^+]/{/^XM13 /d;/^+/d}' $< > $@
	if [ $* = raiband_bias ]; then grep -q '^XM13 ' $< && ! grep -q '^XM13 ' $@; fi

build/nom13/reduced/%.spice: build/reduced/%.spice
	mkdir -p build/nom13/reduced
	awk '!/^X[^ ]* CT m13_quiet VSS VSS /' $< > $@
	if [ $* = raiband_bias ]; then test $$(grep -c '^X[^ ]* CT m13_quiet VSS VSS ' $<) = 1; \
	  ! grep -q '^X[^ ]* CT m13_quiet VSS VSS ' $@; fi

# a missed row does not stop the comparison, which is a report
pushing-compare: all $(CELLS:%=build/nom13/%.spice) $(DRAWN:%=build/nom13/reduced/%.spice)
	mkdir -p build/pushing
	-signoff sim signoff/raiband.toml pushing pushing_fast --corner ss_cold,tt,ff_hot --samples 0 \
	  --out build/pushing/with_m13 > build/pushing/with_m13.log 2>&1
	-signoff sim signoff/raiband.toml pushing pushing_fast --corner ss_cold,tt,ff_hot --samples 0 \
	  --out build/pushing/without_m13 -D netlists=build/nom13 -D reduced=build/nom13/reduced \
	  > build/pushing/without_m13.log 2>&1
	@for case in with_m13 without_m13; do echo "$$case:"; grep '^pushing ' build/pushing/$$case.log \
	  | sed 's/:.*end_to_end_mhz_per_v=/: end to end /; s/, mhz_per_v=/ MHz\/V, worst step /; s/, m13_least_ma=.*//; s/$$/ MHz\/V/'; \
	  grep '^pushing_fast ' build/pushing/$$case.log \
	  | sed 's/:.*fast_signed_mhz_per_v=/: done high /; s/, fast_mhz_per_v=[^,]*, done_low_mhz_per_v=/ MHz\/V, done low /; s/, .*//; s/$$/ MHz\/V/'; done

# the start-up and the fast pushing over the fixed mismatch samples at ss_cold; a missed row is reported,
# not fatal
startup-mismatch pushing-fast-mismatch: all
	mkdir -p build/mismatch
	-signoff sim benches/mismatch.toml $(subst -,_,$(@:%-mismatch=%)) --samples 10 --out build/mismatch/$@ \
	  > build/mismatch/$@.log 2>&1
	@grep -E '^(startup|pushing_fast) |^row ' build/mismatch/$@.log

# each block's shortest bench at the crossed corners; failures are reported, not fatal
CROSSED_BENCHES := tank_gm varactor_ratio bank_weight divider bias_start bias_loop pushing
CROSSED_SUPPLY := ss_high_supply_cold,ss_high_supply_hot,ff_low_supply_cold,ff_low_supply_hot
CROSSED_RC := ss_low_rc_cold,ss_low_rc_hot,ff_high_rc_cold,ff_high_rc_hot

crossed-corners: all
	mkdir -p build/crossed
	-for bench in $(CROSSED_BENCHES); do signoff sim benches/crossed.toml $$bench --corner $(CROSSED_SUPPLY),$(CROSSED_RC) \
	  --out build/crossed/$$bench > build/crossed/$$bench.log 2>&1; done
	@cat build/crossed/*.log | grep -E '^row |^[a-z_]+ [a-z_0-9]+: '

# the chain and pushing decks again at a 5 ps step, read with the same trapezoidal correction
timestep-compare: all
	mkdir -p build/timestep
	sed 's/20p/5p/g; s/20e-12/5e-12/g; s#\.\./spice#../../spice#' benches/chain.sp > build/timestep/chain.sp
	sed 's/20p/5p/g; s#\.\./spice#../../spice#' benches/pushing.sp > build/timestep/pushing.sp
	sed 's/20e-12/5e-12/g; s#\[file dirname \[info script\]\] lib#benches lib#' benches/pushing_post.tcl \
	  > build/timestep/pushing_post.tcl
	-for bench in chain chain_5ps; do signoff sim benches/timestep.toml $$bench \
	  --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --out build/timestep/$$bench > build/timestep/$$bench.log 2>&1; done
	-for bench in pushing pushing_5ps; do signoff sim benches/timestep.toml $$bench --corner tt \
	  --out build/timestep/$$bench > build/timestep/$$bench.log 2>&1; done
	@grep -h -E '^(chain|pushing)' build/timestep/*.log

# the pushing deck and the model bench's supply points beside the versions of $(KICKED) that started every
# point from a 0.2 V kick; the kicked pushing deck prints its frequencies in full, where it printed six digits
KICKED := fbec972
SETTLED_CORNERS := tt,ss_cold,ss_hot,ff_cold,ff_hot
SETTLED_BENCHES := pushing pushing_kicked model_supplies model_supplies_kicked

settled-compare: all
	mkdir -p build/settled/lib
	git show $(KICKED):benches/pushing.sp | sed 's#\.\./spice#../../spice#; s/let freq = /let freq_mhz = /; s/echo freq_mhz = .*/print freq_mhz/' \
	  > build/settled/pushing.sp
	grep -q '^  print freq_mhz$$' build/settled/pushing.sp
	git show $(KICKED):benches/lib/tank.tcl > build/settled/lib/tank.tcl
	cp benches/lib/measure.tcl benches/lib/ngspice.tcl build/settled/lib
	cp benches/model_supplies.tcl build/settled
	-for bench in $(SETTLED_BENCHES); do signoff sim benches/settled.toml $$bench --corner $(SETTLED_CORNERS) \
	  --samples 0 -j 1 --out build/settled/$$bench > build/settled/$$bench.log 2>&1; done
	@grep -h -E '^(pushing|model_supplies)' build/settled/*.log

# the model's parameters at tt for the logic bench, from the model bench's block simulations alone; the
# rows of that bench are not measured in such a run, so signoff's exit status is not the test
model-params: all
	mkdir -p build/model
	-signoff sim signoff/raiband.toml model --corner tt -D stage=parameters --out build/model/params \
	  > build/model/params.log 2>&1
	grep -q '^parameters = ' build/model/params/spec/model/tt/command.log
	{ head -1 build/model/params/spec/model/tt/model.params; echo "# make model-params $(CHECKOUT_RUN)"; \
	  tail -n +2 build/model/params/spec/model/tt/model.params; } > model/raiband_vco_tt.params

# the tuning bench with its full 0.1 V sweep at codes 0, 8 and 15
fold-sweep: all
	mkdir -p build/fold
	-signoff sim signoff/raiband.toml tuning --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -D sweep=full \
	  --out build/fold/run > build/fold/tuning.log 2>&1
	@grep -E '^tuning |^row tuning' build/fold/tuning.log

# doc/tables/cpu.rst from the CPU record of a run made with benches/cpu first on PATH, for example
#   PATH=$PWD/benches/cpu:$PATH RAIBAND_CPU_LOG=/tmp/cpu.log bash .ci/run
#   make cpu-table CPU_LOG=/tmp/cpu.log LABEL="the CI run of commit abc1234 on 2026-12-21"
cpu-table:
	test -n "$(CPU_LOG)" && test -n "$(LABEL)"
	tclsh benches/cpu_table.tcl $(CPU_LOG) doc/tables/cpu.rst "$(LABEL)"

clean:
	rm -rf build
