# nippy-tune
SIGNOFF ?= signoff
PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: setup sim test pytest layout layout-png pin-table signoff pending results outside-ci crossings model-codes model-histogram bias-lines wake-char datasheet-plots record-tables clean

setup:
	$(PYTHON) -m pip install --no-cache-dir --quiet -r requirements.txt

# typical AC sweep of both sections, codes 1 to 15
sim: layout
	@for section in nippy_tune nippy_tune_hp; do \
	  $(SIGNOFF) sim signoff/$$section.toml ac --corner tt || exit 1; \
	  grep '^code ' build/signoff/$$section.sim.ac/spec/ac/tt/run.log; \
	done

pytest:
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

# every drawn cell into build/layout, leaves before the cells that place them, each with its
# Magic log beside it; Magic exits 0 after a Tcl error, so each script exits 1 itself
LEAVES := dvcc x_resistor gate_line_cap bias r0_bank shunt_c0 integrator
SECTIONS := nippy_tune_core nippy_tune
layout:
	@mkdir -p build/layout
	@for cell in $(LEAVES) $(SECTIONS); do \
	  $(MAGIC) layout/$$cell.tcl < /dev/null > build/layout/$$cell.log 2>&1 || \
	    { tail -n 20 build/layout/$$cell.log; echo "make layout: layout/$$cell.tcl failed, its log is build/layout/$$cell.log"; exit 1; }; \
	done
	@echo "build/layout: $(LEAVES) $(SECTIONS) drawn, nippy_tune.lef written"

# doc/dvcc_layout.png and doc/nippy_tune_layout.png, from the GDS
layout-png: layout
	klayout -zz -rd cell=dvcc -rd width=800 -rd height=350 -r layout/layout_png.py
	klayout -zz -rd cell=nippy_tune -rd width=600 -rd height=600 -r layout/layout_png.py

signoff: layout
	@for config in $(CONFIGS); do $(SIGNOFF) run $$config || exit 1; done

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

test: pytest signoff pending

# doc/tables/nippy_tune_pins.rst, the macro's pin places from its LEF
pin-table: layout
	$(PYTHON) doc/lef_pins.py $$(git rev-parse --short HEAD) build/layout/nippy_tune.lef doc/tables/nippy_tune_pins.rst

# README's results and doc/tables/results_table.rst, from the tables that the signoff step left
results:
	$(PYTHON) doc/results_table.py $$(git rev-parse --short HEAD) low-pass=build/signoff/nippy_tune/spec/table.md high-pass=build/signoff/nippy_tune_hp/spec/table.md

# runs kept outside CI, recorded in doc/outside_ci.rst
# signoff sim exits 1 where a row is missed, so each run's status is printed, not stopped on
CORNERS := tt ss_cold ff_hot ss_cold_rclow ss_hot
CROSSINGS := ss_cold_hv ff_hot_lv ss_hot_rchigh ff_cold_rclow fs_hot sf_hot
RECORD = out=build/$(1)/$(2)_$(3)$(5); mkdir -p $$out; \
	$(SIGNOFF) sim runs/$(1).toml $(2) --corner $(3) --out $$out $(4) > $$out.log; status=$$?; \
	head -1 $$out.log; grep 'missed\|not measured' $$out.log; echo "  exit $$status"

# one target a corner, so that make -j5 outside-ci runs the corners side by side
outside-ci: $(addprefix outside-ci-,$(CORNERS)) outside-ci-extra

outside-ci-%: layout
	@$(call RECORD,outside_ci,wake,$*,--at code=15)
	@$(call RECORD,outside_ci,dda_transfer,$*)
	@$(call RECORD,outside_ci,code0,$*)
	@$(call RECORD,outside_ci,psrr,$*)
	@$(call RECORD,outside_ci,offset,$*)
	@$(call RECORD,outside_ci,dc_range,$*)
	@$(call RECORD,outside_ci,supply_codes,$*)

outside-ci-extra: layout
	@for corner in ss_cold ss_hot; do \
	  $(call RECORD,outside_ci,tran,$$corner,--at tone=0.3); \
	  $(call RECORD,outside_ci,xcurrent,$$corner,--schematic); \
	  $(call RECORD,outside_ci,step,$$corner); \
	  $(call RECORD,outside_ci,wake_tail,$$corner); \
	done
	@$(call RECORD,outside_ci,step,tt)
	@$(call RECORD,outside_ci,response,tt)

# wake and park at every code, both input levels, at the five corners
# Each run is a stem CORNER.SIDE, so that make -j runs them side by side.
WAKE_RUNS := $(foreach corner,$(CORNERS),$(corner).above $(corner).below)

wake-char: $(addprefix wake-char-,$(WAKE_RUNS))

wake-char-%: layout
	@$(call RECORD,wake_char,wake_char,$(basename $*),--at level=$(if $(filter .above,$(suffix $*)),0.2,-0.2),_$(subst .,,$(suffix $*)))

# the bias cell's lines over the supply range and their start-up, at the five corners
bias-lines: $(addprefix bias-lines-,$(CORNERS))

bias-lines-%:
	@$(call RECORD,bias_lines,bias_lines,$*)

# doc/tables/, from the run folders of outside-ci and bias-lines, naming the commit they ran at
RECORD_COMMIT ?= $(shell git rev-parse --short HEAD)
record-tables:
	$(PYTHON) doc/record_tables.py "$(RECORD_COMMIT)"
	$(PYTHON) doc/plots/wake_table.py "$(RECORD_COMMIT)"

# doc/response.png, doc/hp_response.png, doc/step.png and doc/f0_error.png, from make outside-ci,
# make outside-ci-hp and make signoff
datasheet-plots:
	$(PYTHON) doc/plots/response_plot.py build/outside_ci/response_tt
	$(PYTHON) doc/plots/hp_response_plot.py build/outside_ci_hp/response_tt
	$(PYTHON) doc/plots/step_plot.py build/outside_ci/step_tt
	$(PYTHON) doc/plots/f0_error_plot.py build/signoff/nippy_tune
	$(PYTHON) doc/plots/wake_plot.py

crossings: $(addprefix crossing-,$(CROSSINGS))

crossing-%:
	@for bench in ac xloop wake tran dda_transfer; do $(call RECORD,crossings,$${bench},$*); done

# the high-pass section at the same crossings
crossings-hp: $(addprefix crossings-hp-,$(CROSSINGS))

crossings-hp-%:
	@for bench in ac xloop wake tran; do $(call RECORD,crossings_hp,$${bench},$*); done

# the high-pass section's runs kept outside CI, one target a corner as for outside-ci
# The aggregate has a recipe of its own, because without one make would give it outside-ci-%'s.
outside-ci-hp: $(addprefix outside-ci-hp-,$(CORNERS)) outside-ci-hp-extra
	@echo "outside-ci-hp: run folders in build/outside_ci_hp"

outside-ci-hp-%: layout
	@$(call RECORD,outside_ci_hp,feedthrough,$*)
	@$(call RECORD,outside_ci_hp,offset,$*)

outside-ci-hp-extra: layout
	@for corner in ss_cold ss_hot; do $(call RECORD,outside_ci_hp,tran,$$corner,--at tone=0.3); done
	@$(call RECORD,outside_ci_hp,response,tt)

# the vcm, in, ibias, out, code and pd pins of both sections at the five corners
pins: $(addprefix pins-,$(CORNERS))

pins-%: layout
	@$(call RECORD,outside_ci,pins,$*)
	@$(call RECORD,outside_ci_hp,pins,$*)

# oxide corner: the ac deck of each section in OXIDE_DECKS (benches/DECK.spice) with the kit's
# per-corner discrete models, whose gate oxide moves over the process corners, at the five corners
# and at sf and fs under ss_hot's conditions (runs/oxide_corner.py), with signoff's own run at tt on
# the combined models beside them, into doc/tables/oxide_corner.rst. One target a run, so that
# make -j7 oxide-corner runs the corners side by side.
OXIDE_DECKS := ac hp_ac
OXIDE_CORNERS := $(CORNERS) sf_hot fs_hot
OXIDE = $(PYTHON) runs/oxide_corner.py
.PHONY: oxide-corner

oxide-corner: $(foreach deck,$(OXIDE_DECKS),$(foreach run,$(OXIDE_CORNERS) combined,oxide-corner-$(deck).$(run)))
	$(OXIDE) table $(OXIDE_DECKS:%=benches/%.spice)

# every drawn cell that the sections' configurations list, extracted as in CI
OXIDE_CELLS := nippy_tune_core dvcc bias r0_bank shunt_c0 integrator x_resistor gate_line_cap
build/oxide/extracted/nippy_tune_core.spice: layout
	$(SIGNOFF) extract signoff/nippy_tune.toml $(OXIDE_CELLS) --out build/oxide/extract --to build/oxide/extracted

# DECK.combined: signoff's run at tt, which exits 1 where a row is missed, so its status is printed
oxide-corner-%.combined: layout
	@args=$$($(OXIDE) config benches/$*.spice) || exit 1; out=build/oxide/check_$*; mkdir -p build/oxide; \
	$(SIGNOFF) sim $$args --corner tt --out $$out > $$out.log; echo "$* tt on the combined models: exit $$?"

# DECK.CORNER: one run on the discrete models, which stops on any error
oxide-corner-%: build/oxide/extracted/nippy_tune_core.spice
	$(OXIDE) run benches/$(basename $*).spice $(subst .,,$(suffix $*)) build/oxide/$(basename $*)_$(subst .,,$(suffix $*))

# the model's f0 and Q for every code at the five corners, doc/tables/model_codes.rst and model_noise.rst
MODEL_LOGS = $(foreach corner,$(CORNERS),build/outside_ci/model_$(corner)/spec/model/$(corner)/command.log)
model-codes: $(addprefix model-code-,$(CORNERS))
	$(PYTHON) -m model.codes $$(git rev-parse --short HEAD) $(MODEL_LOGS)

model-code-%: layout
	@$(call RECORD,outside_ci,model,$*)

# code-ratio histogram from the banks' unit mismatch at both slow and cold corners
HISTOGRAM_SAMPLES := 60
model-histogram: model-histogram-ss_cold model-histogram-ss_cold_rclow

model-histogram-%: model-code-%
	@$(call RECORD,outside_ci,model_conveyor,$*,--samples $(HISTOGRAM_SAMPLES) -j 3)
	$(PYTHON) -m model.histogram build/outside_ci/model_conveyor_$*/spec/model_conveyor \
	  build/outside_ci/model_$*/spec/model/$*/params.json doc/ratio_histogram_$*.png \
	  > build/outside_ci/histogram_$*.log && cat build/outside_ci/histogram_$*.log

clean:
	rm -rf build
