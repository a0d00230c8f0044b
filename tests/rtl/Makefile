# Jiaro front end and engine: RTL testbenches and the Verilator build for ngspice d_cosim

ROOT  ?= $(abspath ../..)
BUILD ?= $(ROOT)/build/rtl
COSIM ?= $(ROOT)/build/cosim

IVERILOG  = iverilog -g2012 -Wall -Wno-timescale
VERILATOR ?= /usr/local/bin/verilator
RTL       = $(addprefix $(ROOT)/rtl/,jiaro_decode.sv jiaro_count.sv jiaro_sinc2.sv jiaro_frontend.sv)
ENGINE    = $(RTL) $(addprefix $(ROOT)/rtl/,jiaro_multiply.sv jiaro_origin.sv jiaro_lms.sv jiaro_engine.sv)
CHANNEL   = $(ROOT)/model/jiaro_channel.sv

.PHONY: test cosim engine engine-bench reset-test clean

test: $(BUILD)/jiaro_frontend_tb.vvp
	vvp -n $< > $(BUILD)/jiaro_frontend_tb.log; status=$$?; cat $(BUILD)/jiaro_frontend_tb.log; \
	test $$status -eq 0 && grep -q "^[0-9]* passed, 0 failed$$" $(BUILD)/jiaro_frontend_tb.log

cosim: $(COSIM)/jiaro_cosim.so

$(BUILD)/jiaro_frontend_tb.vvp: $(RTL) $(ROOT)/tests/rtl/jiaro_frontend_tb.sv | $(BUILD)
	$(IVERILOG) -s jiaro_frontend_tb -o $@ $^

# ngspice's vlnggen script runs Verilator and links the shim. It names its library after a .v
# source and finds none among these, so the library comes out as .so and is renamed. It also
# stops with status 0 on an error, so the library itself is the test.
$(COSIM)/jiaro_cosim.so: $(RTL) $(ROOT)/rtl/jiaro_cosim.sv | $(COSIM)
	rm -rf $(COSIM)/verilator && mkdir -p $(COSIM)/verilator
	cd $(COSIM)/verilator && ngspice -- vlnggen -Wno-fatal --top-module jiaro_cosim $^ \
		</dev/null >build.log 2>&1; test -f .so || (tail -30 build.log; exit 1)
	mv $(COSIM)/verilator/.so $@

# Engine bench (Verilator) and reset test (Icarus), as the rtl bench of signoff builds them.
# The front end's count tracker trips Verilator's width warnings, which stay in the log.
engine-bench: $(BUILD)/engine_tb/jiaro_engine_tb
reset-test: $(BUILD)/jiaro_engine_reset_tb.vvp

$(BUILD)/engine_tb/jiaro_engine_tb: $(ENGINE) $(CHANNEL) $(ROOT)/tests/rtl/jiaro_engine_tb.sv | $(BUILD)
	$(VERILATOR) --binary --timing --timescale 1ps/1ps -j 1 -Wno-fatal --top-module jiaro_engine_tb \
		-CFLAGS -O2 --Mdir $(BUILD)/engine_tb -o jiaro_engine_tb $^ >$(BUILD)/engine_tb.log 2>&1 \
		|| (tail -30 $(BUILD)/engine_tb.log; exit 1)

$(BUILD)/jiaro_engine_reset_tb.vvp: $(ENGINE) $(ROOT)/tests/rtl/jiaro_engine_reset_tb.sv | $(BUILD)
	$(IVERILOG) -s jiaro_engine_reset_tb -o $@ $^

# the whole rtl bench in $(BUILD)/engine, as signoff runs it
engine:
	mkdir -p $(BUILD)/engine
	cd $(ROOT) && SIGNOFF_DIR=$(BUILD)/engine tclsh scripts/rtl_bench.tcl

$(BUILD) $(COSIM):
	mkdir -p $@

clean:
	rm -f $(BUILD)/jiaro_frontend_tb.vvp $(BUILD)/jiaro_frontend_tb.log $(COSIM)/jiaro_cosim.so
	rm -rf $(COSIM)/verilator
	rm -rf $(BUILD)/engine_tb $(BUILD)/engine_tb.log $(BUILD)/jiaro_engine_reset_tb.vvp $(BUILD)/engine
