export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
PYTHON ?= python3

LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(LEAVES:%=build/netlist/%.spice)
SPICEINIT := build/ngspice/.spiceinit
export SPICE_USERINIT_DIR := $(CURDIR)/build/ngspice

.PHONY: all requirements netlists blocks lane dac powerup powerup-hot duty duty-low-code logic training-plot training-parameters model check test clean mux8 window crossed layout layout-gds layout-plot

all: netlists

# the pinned python packages, installed once for each change of requirements.txt
REQUIREMENTS := build/requirements.stamp
$(REQUIREMENTS): requirements.txt
	@mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@touch $@

requirements: $(REQUIREMENTS)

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

# block decks at tt; a deck fails on an error or on a figure that is missing or failed
BLOCK_DECKS ?= $(wildcard benches/blocks/*.sp)
blocks: netlists $(REQUIREMENTS)
	$(PYTHON) -m suilo.blocks $(BLOCK_DECKS)

clean:
	rm -rf build

# the transistor lane at tt, its figures and its eye plot in build/lane; the committed plot is
# replaced only from a run that signoff passes
SIGNOFF ?= signoff
LANE_OUT ?= build/lane
LANE_RUN := build/signoff/suilo.sim.lane/spec/lane/tt
lane: netlists $(REQUIREMENTS)
	@mkdir -p $(LANE_OUT)
	@rm -f $(LANE_OUT)/eye_tt.png $(LANE_OUT)/status
	@touch $(LANE_OUT)/started
	@{ $(SIGNOFF) sim signoff/suilo.toml lane --corner tt 2>&1; echo $$? > $(LANE_OUT)/status; } | tee $(LANE_OUT)/tt.txt
	@status=$$(cat $(LANE_OUT)/status); \
	if [ $(LANE_RUN)/eye.npz -nt $(LANE_OUT)/started ]; then \
		$(PYTHON) -m suilo.eyeplot $(LANE_RUN)/eye.npz $(LANE_OUT)/eye_tt.png || status=1; \
	else echo "the run left no eye"; status=1; fi; \
	if [ "$$status" != 0 ]; then echo "lane failed, doc/plots/eye_tt.png left as it was"; exit 1; fi; \
	cp $(LANE_OUT)/eye_tt.png doc/plots/eye_tt.png

# the dac bench at tt, calibration by the logic included
dac: netlists $(REQUIREMENTS)
	signoff sim signoff/suilo.toml dac --corner tt

# supplies ramped in every order at tt; powerup-hot once at fast and hot with vanode at 3.465 v,
# outside sign-off
powerup: netlists $(REQUIREMENTS)
	signoff sim signoff/suilo.toml powerup --corner tt

powerup-hot: netlists $(REQUIREMENTS)
	signoff sim signoff/suilo.toml powerup --corner ff_cold --at temp=85

# the duty bench at tt: tables on transistors, the loop on the model, dcd at the vcsel
duty: netlists $(REQUIREMENTS)
	signoff sim signoff/suilo.toml duty --corner tt --samples 0

# the duty bench at the lowest modulation code, where the pad swings about a third as far,
# through a scratch copy of the configuration, outside sign-off
MOD_CODE ?= 0
CORNER ?= tt
duty-low-code: netlists $(REQUIREMENTS)
	@mkdir -p build/duty_low_code
	sed 's/^command = "python3 -m suilo.duty"$$/command = "python3 -m suilo.duty --mod-code $(MOD_CODE)"/' \
		signoff/suilo.toml > build/duty_low_code/suilo.toml
	grep -q 'suilo.duty --mod-code' build/duty_low_code/suilo.toml
	signoff sim build/duty_low_code/suilo.toml duty --corner $(CORNER) --samples 0

# tx_logic in icarus with its loops closed around the model
logic: $(REQUIREMENTS)
	$(PYTHON) -m suilo.logic build/logic

# training parameters from the dac and duty tables at tt, through a bench of a scratch copy of
# the configuration, so that sign-off never runs it
TRAINING_CELLS := "bias_gen", "clkbuf_8g", "cml_latch", "cml_sel", "limiting_amp", "output_stage", "duty_detector", "dac_mod", "dac_bias", "cal_comparator"
training-parameters: netlists $(REQUIREMENTS)
	@mkdir -p build/training
	cp signoff/suilo.toml build/training/suilo.toml
	printf '%s\n' '' '[[bench]]' 'name = "training"' \
		'command = "python3 -m suilo.training --header $$SIGNOFF_HEADER --netlist $$SIGNOFF_NETLIST --folder $$SIGNOFF_DIR"' \
		'cell = [$(TRAINING_CELLS)]' 'minutes = 60' >> build/training/suilo.toml
	signoff sim build/training/suilo.toml training --corner tt

# one power-up training at tt on the committed parameters
training-plot: $(REQUIREMENTS)
	$(PYTHON) -m suilo.trainplot doc/plots/training_trace.png

# the model bench at tt and its bathtub; the plot is drawn into build/ and copied only when the run and the plot pass
MODEL_RUN := build/signoff/suilo.sim.model/spec/model/tt
model: netlists $(REQUIREMENTS)
	rm -f $(MODEL_RUN)/bathtub.npz build/bathtub_tt.png
	signoff sim signoff/suilo.toml model --corner tt
	$(PYTHON) -m suilo.model.bathtub $(MODEL_RUN)/bathtub.npz build/bathtub_tt.png tt
	cp build/bathtub_tt.png doc/plots/bathtub_tt.png

# the mux8_cmos bench and the serialiser's clock window at every corner of the specification
CORNERS := tt ss_hot ss_cold ff_cold
mux8 window: netlists $(REQUIREMENTS)
	@for corner in $(CORNERS); do signoff sim signoff/suilo.toml $@ --corner $$corner || exit 1; done

# block decks at crossings of the specification's ranges, outside CI; every bench runs, and the
# target fails at the end if any row failed
CROSSINGS := tt,fs_cold,sf_hot,ff_hot_low,ss_cold_high,ff_passives_wcs,ss_passives_bcs,ff_hbt_wcs,ss_hbt_bcs
CROSSED := mux8_cmos mux8_slices lvl_cmos2cml cml_latch mux2_cml clkbuf_2g clkbuf_8g limiting_amp output_stage \
	dac_mod dac_bias bias_gen cal_comparator duty_detector
crossed: netlists $(REQUIREMENTS)
	@mkdir -p build/crossed
	@status=0; for bench in $(CROSSED); do \
		signoff sim benches/crossed.toml $$bench --corner $(CROSSINGS) -j 2 --out build/crossed/$$bench \
			2>&1 | tee build/crossed/$$bench.txt; \
		grep "^row" build/crossed/$$bench.txt | grep -qv ", met " && status=1; \
	done; exit $$status

test: netlists $(REQUIREMENTS)
	$(PYTHON) -m pytest -q tests

# tests, then sign-off of every configuration; the open items are printed either way
check: test layout
	@status=0; for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue;; esac; \
		signoff run $$config || status=$$?; \
	done; \
	echo "open items (signoff/pending):"; cat signoff/pending; \
	exit $$status

# output_stage in Magic; core is the same layout and schematic without the ESD diodes and wire loads.
# Magic can't extract the kit's ESD diodes, so they join its netlist of the core at their drawn terminals
PYTHON_EXE ?= python3
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
layout-gds:
	@mkdir -p build/layout/core
	$(PYTHON_EXE) layout/kit_cells.py build/layout/kit_cells.gds
	$(MAGIC) layout/output_stage.tcl > build/layout/magic.log 2>&1
	esd=0 $(MAGIC) layout/output_stage.tcl > build/layout/magic_core.log 2>&1

layout: layout-gds build/netlist/output_stage.spice
	grep -v -e '^XD' -e cparasitic build/netlist/output_stage.spice > build/layout/core/output_stage.spice
	signoff extract signoff/output_stage_core.toml output_stage --to build/layout/magic
	sed '/^\.ends/i xd1 vanode pad gnd diodevss_2kv m=1\nxd2 vanode pad gnd diodevdd_2kv m=1' \
		build/layout/magic/output_stage.spice > build/layout/output_stage_extracted.spice

layout-plot: layout
	$(PYTHON_EXE) layout/plot.py build/layout/output_stage.gds doc/plots/layout_output_stage.png
