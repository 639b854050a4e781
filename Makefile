export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
PYTHON ?= python3

LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(LEAVES:%=build/netlist/%.spice)
SPICEINIT := build/ngspice/.spiceinit
export SPICE_USERINIT_DIR := $(CURDIR)/build/ngspice

.PHONY: all netlists blocks lane duty logic training-plot check test clean

all: netlists

netlists: $(NETLISTS) $(SPICEINIT)

build/netlist/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem --rcfile xschem/xschemrc -n -s -q -x --tcl 'set top_is_subckt 1; set undo_type memory' \
		-o build/netlist -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || (echo "netlist of $* has no .subckt line" && rm -f $@ && false)

$(SPICEINIT):
	@mkdir -p build/ngspice
	printf '%s\n' 'set num_threads=1' 'set ng_nomodcheck' \
		"setcs sourcepath = ( \$$sourcepath $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models $(CURDIR) )" \
		$(foreach f,$(wildcard $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi/*.osdi),"osdi $(f)") > $@

# block decks at tt
BLOCK_DECKS := $(wildcard benches/blocks/*.sp)
blocks: netlists
	@mkdir -p build/blocks
	@for deck in $(BLOCK_DECKS); do \
		name=$$(basename $$deck .sp); \
		ngspice -b $$deck > build/blocks/$$name.log 2>&1 || { echo "$$name failed"; exit 1; }; \
		grep -E '^[a-z_0-9]+ *= ' build/blocks/$$name.log | sed "s/^/$$name: /"; \
	done

clean:
	rm -rf build

# the transistor lane at tt, its figures and its eye
# signoff sim exits non-zero while rows of the lane bench wait for the model, so its status is
# not taken; a lane run that fails leaves no eye.npz and the plot step fails instead
lane: netlists
	rm -f build/signoff/suilo.sim.lane/spec/lane/tt/eye.npz
	-signoff sim signoff/suilo.toml lane --corner tt
	$(PYTHON) -m suilo.eyeplot build/signoff/suilo.sim.lane/spec/lane/tt/eye.npz doc/plots/eye_tt.png

# the duty bench at tt: tables on transistors, the loop on the model, dcd at the vcsel
duty: netlists
	signoff sim signoff/suilo.toml duty --corner tt --samples 0

# tx_logic in icarus with its loops closed around the model
logic:
	$(PYTHON) -m suilo.logic build/logic

# one power-up training at tt on the committed parameters
training-plot:
	$(PYTHON) -m suilo.trainplot doc/plots/training_trace.png

test: netlists
	$(PYTHON) -m pytest -q tests

# tests, then sign-off of every configuration; the open items are printed either way
check: test
	@status=0; for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue;; esac; \
		signoff run $$config || status=$$?; \
	done; \
	echo "open items (signoff/pending):"; cat signoff/pending; \
	exit $$status
