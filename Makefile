CONFIG  = signoff/medlar.toml
PYTHON ?= python3

.PHONY: all rtl layout merged mirrors events test unit logic signoff count plots tables pending crossings records clean

all: rtl

rtl:
	$(MAKE) -C rtl

# LAYOUT
# Each drawn block is one Magic script, layout/CELL.tcl, that writes build/gds/CELL.gds.
DRAWN = $(basename $(notdir $(wildcard layout/*.tcl)))
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: $(foreach cell,$(DRAWN),build/gds/$(cell).gds)

build/gds/%.gds: layout/%.tcl cells/%.spice
	mkdir -p build/gds
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null > build/gds/$*.log 2>&1 || { tail -n 30 build/gds/$*.log; exit 1; }
	test -s $@

# The channel benches simulate Magic's extraction with parallel fingers merged, which halves
# their run time on the same circuit (doc/design_notes.rst, run time of the channel benches).
# Magic's own extraction comes from the block's analog configuration; signoff extract on
# signoff/medlar.toml would hand back the merged netlist itself.
merged: $(foreach cell,$(DRAWN),build/merged/$(cell).spice)

build/merged/%.spice: build/gds/%.gds signoff/%.toml layout/merge_fingers.py
	mkdir -p build/merged
	signoff extract signoff/$*.toml $*
	$(PYTHON) layout/merge_fingers.py build/extracted/$*.spice $@

# Every finger of the input stage's tail mirror and of its bias pfet row must share its
# diffusion with neighbours, since Magic writes no sa/sb and no simulation sees the stress offset.
mirrors: merged
	$(PYTHON) layout/mirror_surroundings.py build/extracted/medlar_rcg.spice --mirror tail_gate,i_tail --mirror i_amp

events:
	$(PYTHON) benches/events.py

# CHECKS
test: rtl unit logic mirrors signoff pending

unit:
	$(PYTHON) -m pytest -q tests

logic: rtl
	mkdir -p build
	bash tests/logic/run | tee build/logic.txt
	grep -qx 'failures = 0' build/logic.txt
	grep -qx 'unknown_outputs = 0' build/logic.txt

# The other configurations, one for each drawn block, run on one core each beside the channel's.
# They start when the channel's run reaches its planted faults, whose folder signoff makes then:
# the faults leave most cores idle, while the spec check keeps all eight busy. Where that folder
# never appears, they start when the channel's run ends.
CHANNEL_FAULTS = build/signoff/$(basename $(notdir $(CONFIG)))/faults

signoff: rtl layout merged
	@mkdir -p build/logs; rm -rf $(CHANNEL_FAULTS); status=0; jobs=""; \
	signoff run $(CONFIG) > build/logs/channel.log 2>&1 & channel=$$!; \
	while kill -0 $$channel 2>/dev/null && [ ! -d $(CHANNEL_FAULTS) ]; do sleep 5; done; \
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml|$(CONFIG)) continue;; esac; \
	  name=$$(basename $$config .toml); \
	  signoff run -j 1 $$config > build/logs/$$name.log 2>&1 & jobs="$$jobs $$!:$$config"; \
	done; \
	wait $$channel || status=1; \
	echo "== signoff run $(CONFIG)"; \
	cat build/logs/channel.log; \
	for job in $$jobs; do \
	  config=$${job#*:}; \
	  wait $${job%%:*} || status=1; \
	  echo "== signoff run $$config"; \
	  cat build/logs/$$(basename $$config .toml).log; \
	done; \
	exit $$status

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# MAIN JOB
count: rtl layout merged
	signoff sim $(CONFIG) count --corner tt

# SWEEPS OUTSIDE CI
crossings: rtl layout merged
	$(PYTHON) benches/crossings.py

# Long records on the model, from model bench runs at the five corners and five supplies:
# spectra, count rates and linearity at each corner's own supply, the calibration at every supply.
# doc/model_records.rst keeps the tables, failed runs too: signoff sim's own exit is not final
# here, since model/long.py enters each run that left no figures as failed and then exits non-zero.
CORNERS = tt,ss_cold,ss_hot,ff_cold,ff_hot
SUPPLIES = 1.62,1.71,1.8,1.89,1.98
# hit's dead time after pd falls (the synchroniser and the logic's WAKE_CYCLES, 33 cycles at
# 10 MHz) and in the longest recalibration (53 cycles from the request edge, 5.4 us from cal_req
# rising), from the logic bench's cases.
WAKE_US = 3.3
RECAL_US = 5.4

records: rtl layout merged
	-signoff sim -j 5 $(CONFIG) model --corner $(CORNERS) --at vdd=$(SUPPLIES)
	$(PYTHON) -m model.long build/signoff/medlar.sim.model/spec/model --supplies $(SUPPLIES) \
	  --wake-us $(WAKE_US) --recal-us $(RECAL_US) \
	  --run "make records on commit $$(git rev-parse --short HEAD), $$(date -u +%F)"

# DATASHEET
# RUNS is one run root or several, each holding BENCH/CORNER folders, for example
# RUNS="build/signoff/medlar.sim.model/spec build/signoff/medlar.sim.startup/spec" after signoff sim.
# RUN names the runs in the captions and the results table, for example RUN="the CI run of DATE on
# commit HASH".
RUNS ?= build/signoff/medlar/spec
BLOCKS = medlar_rcg medlar_shaper medlar_decap

plots: layout
	$(if $(RUN),,$(error RUN must name the runs, for example RUN="the CI run of DATE on commit HASH"))
	$(PYTHON) doc/plots.py --run "$(RUN)" $(RUNS)
	for cell in $(DRAWN); do $(PYTHON) doc/layout_png.py build/gds/$$cell.gds doc/$${cell}_layout.png || exit 1; done

tables:
	$(if $(RUN),,$(error RUN must name the runs, for example RUN="the CI run of DATE on commit HASH"))
	$(PYTHON) doc/tables.py --run "$(RUN)" $(CONFIG)=build/signoff/medlar/spec/values.csv \
	  $(foreach name,$(BLOCKS),signoff/$(name).toml=build/signoff/$(name)/spec/values.csv)

clean:
	rm -rf build
