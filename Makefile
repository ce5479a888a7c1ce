CONFIG  = signoff/medlar.toml
PYTHON ?= python3

.PHONY: all rtl layout events test unit logic signoff count plots pending crossings clean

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

events:
	$(PYTHON) benches/events.py

# CHECKS
test: rtl unit logic signoff pending

unit:
	$(PYTHON) -m pytest -q tests

logic: rtl
	mkdir -p build
	bash tests/logic/run | tee build/logic.txt
	grep -qx 'failures = 0' build/logic.txt
	grep -qx 'unknown_outputs = 0' build/logic.txt

signoff: rtl layout
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# MAIN JOB
count: rtl
	signoff sim $(CONFIG) count --corner tt

# SWEEPS OUTSIDE CI
crossings: rtl layout
	$(PYTHON) benches/crossings.py

plots: count
	$(PYTHON) doc/plots.py build/signoff/medlar.sim.count/spec/count/tt

clean:
	rm -rf build
