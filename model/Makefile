# Model harness: both channel models with the engine, built by Verilator into build/model

ROOT      ?= $(abspath ..)
BUILD     ?= $(ROOT)/build/model
VERILATOR ?= /usr/local/bin/verilator
PARAMS    ?= $(ROOT)/tests/cases/channel_tt.params

# Every engine source, without the front end's d_cosim wrapper
ENGINE  ?= $(filter-out $(ROOT)/rtl/jiaro_cosim.sv,$(wildcard $(ROOT)/rtl/jiaro_*.sv))
SOURCES := $(ROOT)/model/jiaro_channel.sv $(ROOT)/model/jiaro_model_tb.sv $(ENGINE)
HARNESS := $(BUILD)/harness/jiaro_model_tb

.PHONY: harness check streams sweeps memory clean

harness: $(HARNESS)

# The front end's count tracker trips Verilator's width warnings, which stay in the log.
$(HARNESS): $(SOURCES) $(ROOT)/model/Makefile
	mkdir -p $(BUILD)
	$(VERILATOR) --binary --timing -j 2 -Wno-fatal --top-module jiaro_model_tb \
		-CFLAGS -O2 --Mdir $(BUILD)/harness -o jiaro_model_tb $(SOURCES) >$(BUILD)/harness.log 2>&1 \
		|| (tail -30 $(BUILD)/harness.log; exit 1)

# latch words of both channels against the engine's decoder
check: $(HARNESS)
	$(HARNESS) +mode=check +channel_params=$(PARAMS) +out=$(BUILD)/check.txt >/dev/null
	@cat $(BUILD)/check.txt

# the same noise in Verilator and Icarus: settled levels of both noisy channels must agree to
# every printed digit
streams: $(HARNESS) $(BUILD)/levels.txt
	$(HARNESS) +mode=levels +channel_params=$(PARAMS) +levels=$(BUILD)/levels.txt +clocks=4096 \
		+channel_seed=3 +out=$(BUILD)/streams_verilator.txt >/dev/null
	iverilog -g2012 -s jiaro_model_tb -o $(BUILD)/harness_icarus.vvp $(SOURCES)
	vvp -n $(BUILD)/harness_icarus.vvp +mode=levels +channel_params=$(PARAMS) +levels=$(BUILD)/levels.txt \
		+clocks=4096 +channel_seed=3 +out=$(BUILD)/streams_icarus.txt >/dev/null
	diff $(BUILD)/streams_verilator.txt $(BUILD)/streams_icarus.txt
	@echo "streams: Verilator and Icarus agree on $$(wc -l < $(BUILD)/streams_icarus.txt) levels"

# SNDR and THD against input level and tone frequency, outside CI (about 13 runs of 2^19 words)
sweeps: $(HARNESS)
	tclsh $(ROOT)/scripts/model_sweeps.tcl $(PARAMS) $(BUILD)/sweeps

# A full-scale 2.5 MHz tone through jiaro_core against the model's static curve and first-order
# buffer, outside CI (about 10 CPU-minutes of ngspice at tt)
CORNER ?= tt
memory: $(HARNESS)
	-cd $(ROOT) && signoff sim signoff/jiaro.toml model --corner $(CORNER) --samples 0 -D model_input=tone \
		--out $(BUILD)/memory-$(CORNER)
	grep -h "^tone\|_tone_" $(BUILD)/memory-$(CORNER)/spec/model/$(CORNER)/command.log

$(BUILD)/levels.txt:
	mkdir -p $(BUILD)
	printf '0.78 0.78\n0.85 0.92\n0.92 0.85\n' >$@

clean:
	rm -rf $(BUILD)/harness $(BUILD)/harness.log $(BUILD)/harness_icarus.vvp
