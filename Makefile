# heath-clamp build

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LEAVES   := bitcell precharge write_driver sense_stage sense_latch predecoder wl_driver
NETLISTS := $(addprefix build/xschem/,$(addsuffix .spice,$(LEAVES)))
STIMULI  := $(addprefix build/bench/,$(addsuffix .spice,macro access standby))
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlist stimulus test check clean

all: netlist stimulus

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

build/bench/%.spice: bench/stimulus.tcl
	@mkdir -p $(@D)
	tclsh bench/stimulus.tcl $* build/bench/$*

test: all
	tclsh tests/run.tcl

check: test
	@for config in $(CONFIGS); do \
	    echo "signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done

clean:
	rm -rf build spec
