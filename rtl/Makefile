ROOT    ?= $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
BUILD   ?= $(ROOT)/build
IVERILOG ?= iverilog

SOURCES = $(ROOT)/rtl/medlar_cal_cosim.sv $(ROOT)/rtl/medlar_cal.sv

# ngspice d_cosim (simulation="ivlng") runs this file with its own copy of vvp.
$(BUILD)/medlar_cal.vvp: $(SOURCES) | $(BUILD)
	$(IVERILOG) -g2012 -s medlar_cal_cosim -o $@ $(SOURCES)

$(BUILD):
	mkdir -p $@

.PHONY: lint clean
lint:
	verilator --lint-only -Wall --top-module medlar_cal_cosim $(SOURCES)

clean:
	rm -f $(BUILD)/medlar_cal.vvp
