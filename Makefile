# TEKLO build and checks

PDK_ROOT ?= /opt/pdk
PDK := ihp-sg13g2
export PDK_ROOT PDK
PYTHON ?= python3
CORNER ?= tt
BENCH ?= tune
CONFIG ?= signoff/teklo.toml

XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
LEAVES := teklo_varactors teklo_pair teklo_bias teklo_follower teklo_detector teklo_comparator
NETLISTS := $(LEAVES:%=build/%.spice)
CORNERS := tt ss_hot ss_cold ff_cold ff_hot
CROSSINGS := ff_low_hot ff_low_cold ss_high_hot ss_high_cold ss_best_hot ff_worst_cold

.PHONY: all netlists rtl layout folded plots wake-record datasheet-plots datasheet test sim signoff crossings $(CROSSINGS:%=crossing-%) margins qualifier model-records step-sweep clean

all: netlists rtl layout

# leaf netlists from xschem
netlists: $(NETLISTS)

build/%.spice: xschem/%.sch
	@mkdir -p build $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -n -s -q -x -o build -N $*.spice $<
	@grep -q '^.subckt $* ' $@ || { echo "netlist of $* has no .subckt line"; rm -f $@; exit 1; }
	@! grep -q 'IS MISSING' $@ || { echo "netlist of $* lacks a symbol"; rm -f $@; exit 1; }

# sequencer image for ngspice d_cosim
rtl: build/teklo_seq.vvp

build/teklo_seq.vvp: rtl/teklo_seq_cosim.sv rtl/teklo_seq.sv
	@mkdir -p build
	iverilog -g2012 -s teklo_seq_cosim -o $@ rtl/teklo_seq_cosim.sv rtl/teklo_seq.sv

# drawn core from the kit's PCells, one KLayout process
# The kit's PCell library writes preprocessed modules into the temporary folder at start-up
# and deletes them under fixed names, so KLayout gets a folder in this build: two builds
# sharing /tmp (planted-fault copies run side by side) broke each other's library part-way.
KLAYOUT_PATH := $(PDK_ROOT)/$(PDK)/libs.tech/klayout
KLAYOUT := mkdir -p build/klayout-tmp && TMPDIR=$(CURDIR)/build/klayout-tmp KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -r
DRAWN := teklo_varactors teklo_pair teklo_bias
layout: $(DRAWN:%=build/layout/%.gds)

# The old drawings go first, so a drawing that stops leaves no stale GDS behind it.
$(DRAWN:%=build/layout/%.gds) &: layout/teklo_core.py
	rm -f $(DRAWN:%=build/layout/%.gds)
	$(KLAYOUT) layout/teklo_core.py
	for gds in $(DRAWN:%=build/layout/%.gds); do test -s $$gds || { echo "$$gds was not drawn"; exit 1; }; done

# varactor array and bias as extracted, with parallel fingers folded into m lines
# The 192 single varactor fingers with their RF networks cost the tune decks about six
# times the CPU of the 32 lines that the schematic holds, and the bias extracts as 431
# fingers. The folded netlists keep every wiring capacitor that Magic extracted.
folded: build/folded/teklo_varactors.spice build/folded/teklo_bias.spice

build/folded/teklo_varactors.spice: build/layout/teklo_varactors.gds build/teklo_varactors.spice layout/fold.py
	@mkdir -p build/folded
	signoff extract signoff/teklo_varactors.toml teklo_varactors
	$(PYTHON) layout/fold.py build/extracted/teklo_varactors.spice $@ --schematic build/teklo_varactors.spice

build/folded/teklo_bias.spice: build/layout/teklo_bias.gds build/teklo_bias.spice layout/fold.py
	@mkdir -p build/folded
	signoff extract signoff/teklo_bias.toml teklo_bias
	$(PYTHON) layout/fold.py build/extracted/teklo_bias.spice $@ --model sg13_lv_nmos --model sg13_lv_pmos --schematic build/teklo_bias.spice

# pictures of the drawn cells for the documents
plots: layout
	$(KLAYOUT) layout/plot.py

# wake waveform at tt for the datasheet, kept under build/ only
wake-record: netlists rtl layout folded
	@mkdir -p build
	git describe --always --dirty > build/wake-tt.commit
	signoff sim $(CONFIG) wake --corner tt --samples 0 -j 1 --out build/wake-tt
	mv build/wake-tt.commit build/wake-tt/commit.txt

# datasheet curves from the model's records, a CI run record and the wake waveform
MODEL_RECORDS ?= runs/model
CI_RUN ?= runs/2026-12-23-ci-core
WAKE_RUN ?= build/wake-tt
PLOTS_OUT ?= doc
datasheet-plots:
	$(PYTHON) tools/datasheet_plots.py --model $(MODEL_RECORDS) --ci $(CI_RUN) --wake $(WAKE_RUN) --out $(PLOTS_OUT)

# datasheet tables from its template, a CI run record and the model's records
datasheet:
	$(PYTHON) tools/datasheet.py --run $(CI_RUN) --model $(MODEL_RECORDS)

# the test command of the README
test: netlists rtl layout folded
	$(PYTHON) -m pytest -q tests

# one bench at one corner while designing, for example make sim BENCH=wake CORNER=ss_hot
sim: netlists rtl layout folded
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# the whole sign-off of every configuration
signoff: netlists rtl layout folded
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  signoff run $$config || exit 1; \
	done

# tune at the crossings of supply, temperature and passives, outside CI
# Each crossing is its own target, so make -j4 crossings runs them at once.
crossings: $(CROSSINGS:%=crossing-%)

$(CROSSINGS:%=crossing-%): crossing-%: netlists rtl layout folded
	@mkdir -p runs/crossings
	@signoff sim benches/crossings.toml tune --corner $* --out build/crossings-$* \
	  > runs/crossings/tune-$*.log 2>&1; \
	  echo "$*: exit $$?"

# the halving test's frequency down to 2.5 fs with trap and with gear at ff_hot and
# ff_low_hot, outside CI: the 2.5 fs run takes about an hour on one core; the logs go to
# runs/step-sweep, the run folders to build/step-sweep-METHOD-CORNER
STEP_SWEEP_LIMITS ?= 40,20,10,5,2.5
step-sweep: $(foreach method,trap gear,$(foreach corner,ff_hot ff_low_hot,step-sweep-$(method)-$(corner)))

step-sweep-%: netlists rtl layout folded
	@mkdir -p runs/step-sweep
	@method=$$(echo $* | cut -d- -f1); corner=$$(echo $* | cut -d- -f2-); \
	  TEKLO_STEP_LIMITS=$(STEP_SWEEP_LIMITS) TEKLO_STEP_METHOD=$$method \
	  signoff sim signoff/teklo_step.toml step --corner $$corner --samples 0 --out build/step-sweep-$* \
	  > runs/step-sweep/step-$*.log 2>&1; \
	  echo "$*: exit $$?"

# current-source margins on the schematics at the five corners, outside CI
margins: netlists
	@mkdir -p runs/margins
	@for corner in $(CORNERS); do \
	  signoff sim benches/margins.toml margins --corner $$corner --out build/margins-$$corner \
	    > runs/margins/margins-$$corner.log 2>&1; \
	  echo "$$corner: exit $$?"; \
	done

# the qualifier's quiet level and threshold on the schematics at the five corners,
# nominal and over 30 fixed-seed mismatch samples, outside CI
qualifier: netlists
	@mkdir -p runs/qualifier
	@failed=0; for corner in $(CORNERS); do for samples in 0 30; do \
	  signoff sim benches/margins.toml qualifier --corner $$corner --samples $$samples -j 4 \
	    --out build/qualifier-$$corner-$$samples > runs/qualifier/qualifier-$$corner-$$samples.log 2>&1; \
	  status=$$?; echo "$$corner, $$samples samples: exit $$status"; \
	  [ $$status -eq 0 ] || failed=1; \
	done; done; exit $$failed

# model parameters and tuning curves at the five corners, one after another, outside CI
model-records: netlists rtl layout folded
	@mkdir -p runs/model
	@failed=0; for corner in $(CORNERS); do \
	  signoff sim benches/model.toml model_records --corner $$corner --samples 0 -j 2 \
	    --out build/model-records-$$corner > build/model-records-$$corner.log 2>&1; \
	  status=$$?; echo "$$corner: exit $$status (build/model-records-$$corner.log)"; \
	  [ $$status -eq 0 ] || failed=1; \
	done; exit $$failed

clean:
	rm -rf build
