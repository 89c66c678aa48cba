# heath-clamp build

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LEAVES   := bitcell precharge write_driver sense_stage sense_latch predecoder wl_driver
NETLISTS := $(addprefix build/xschem/,$(addsuffix .spice,$(LEAVES)))
STIMULI  := $(addprefix build/bench/,$(addsuffix .spice,macro access standby column wake))
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlist stimulus layout rules test check curves clean

all: netlist stimulus layout

netlist: $(NETLISTS)

stimulus: $(STIMULI)

# The top level is written with its .subckt commented out, so it is uncommented
# here to make a netlist that ngspice can include.
# xschem exits 1 with no netlist where HOME has no .xschem, and parallel runs
# need the in-memory undo buffer.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(@D) -N $*.top.spice $<
	@test -s $(@D)/$*.top.spice
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' $(@D)/$*.top.spice > $@

# The slice is painted by a Magic script; its picture comes from KLayout, whose
# scripting takes Python.
layout: build/layout/column.gds build/layout/column.png

build/layout/column.gds: layout/column.tcl xschem/sense_stage.sch
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/column.tcl < /dev/null
	@test -s $@

build/layout/column.png: build/layout/column.gds layout/column_png.py
	klayout -zz -r layout/column_png.py -rd width=80

build/bench/%.spice: bench/stimulus.tcl
	@mkdir -p $(@D)
	tclsh bench/stimulus.tcl $* build/bench/$*

test: all
	tclsh tests/run.tcl

# our own measure of LU.b and the wide-metal spacing on the drawn slice; both
# counts must be printed and be zero
rules: build/layout/column.gds
	tclsh layout/rules.tcl build/layout/column.gds column > build/layout/rules.txt
	cat build/layout/rules.txt
	@awk '/^(lub|wide_spacing)_violations = / { if ($$3 != 0) bad = 1; found++ } \
	    END { exit !(found == 2 && !bad) }' build/layout/rules.txt

# The configurations run side by side, each into its own log, so the cores
# that the column's few long runs leave free serve the macro's benches; each
# log is printed whole, in the order of CONFIGS, once its run has ended.
check: test rules
	@mkdir -p build/check
	@set --; for config in $(CONFIGS); do \
	    signoff run $$config > build/check/$$(basename $$config .toml).log 2>&1 & \
	    set -- "$$@" "$$!:$$config"; \
	done; \
	status=0; for job in "$$@"; do \
	    config=$${job#*:}; \
	    wait $${job%%:*} || status=1; \
	    echo "signoff run $$config"; \
	    cat build/check/$$(basename $$config .toml).log; \
	done; \
	exit $$status

# Datasheet curves, outside check: the runs of bench/curves/curves.toml through
# signoff sim, at most two at a time, then the plots into doc/ (gnuplot,
# KLayout). The corner's own access point runs once, in the supply sweep.
CURVES  := build/curves
CORNERS := tt ss ff sf fs

curves: all
	rm -rf $(CURVES)
	signoff sim -j 1 bench/curves/curves.toml read_wave --corner ss --out $(CURVES)/read_wave
	signoff sim -j 2 bench/curves/curves.toml access --corner ss --at vdd=1.08,1.2,1.32 --out $(CURVES)/access_supply
	signoff sim -j 2 bench/curves/curves.toml access --corner ss --at temp=27,105 --out $(CURVES)/access_temperature
	signoff sim -j 2 --samples 0 bench/curves/curves.toml butterfly write_sweep --out $(CURVES)/cell
	klayout -zz -r doc/curves/layout_png.py -rd gds=build/layout/column.gds -rd out=$(CURVES)/column
	tclsh doc/curves/read_waveform.tcl doc/read_waveform.png $(CURVES)/read_wave/spec/read_wave/ss
	tclsh doc/curves/access_supply_temperature.tcl doc/access_supply_temperature.png \
	    $(CURVES)/access_supply/spec $(CURVES)/access_temperature/spec
	tclsh doc/curves/read_butterfly.tcl doc/read_butterfly.png $(addprefix $(CURVES)/cell/spec/butterfly/,$(CORNERS))
	tclsh doc/curves/write_margin.tcl doc/write_margin.png $(addprefix $(CURVES)/cell/spec/write_sweep/,$(CORNERS))
	tclsh doc/curves/column_layout.tcl doc/column_layout.png $(CURVES)/column

clean:
	rm -rf build spec
