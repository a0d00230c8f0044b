# Jiaro front end: RTL testbench and the Icarus build for ngspice d_cosim

ROOT  ?= $(abspath ../..)
BUILD ?= $(ROOT)/build/rtl
COSIM ?= $(ROOT)/build/cosim

IVERILOG = iverilog -g2012 -Wall -Wno-timescale
RTL      = $(addprefix $(ROOT)/rtl/,jiaro_decode.sv jiaro_count.sv jiaro_sinc2.sv jiaro_frontend.sv)

.PHONY: test cosim clean

test: $(BUILD)/jiaro_frontend_tb.vvp
	vvp -n $< > $(BUILD)/jiaro_frontend_tb.log; status=$$?; cat $(BUILD)/jiaro_frontend_tb.log; \
	test $$status -eq 0 && grep -q "^[0-9]* passed, 0 failed$$" $(BUILD)/jiaro_frontend_tb.log

cosim: $(COSIM)/jiaro_cosim.vvp

$(BUILD)/jiaro_frontend_tb.vvp: $(RTL) $(ROOT)/tests/rtl/jiaro_frontend_tb.sv | $(BUILD)
	$(IVERILOG) -s jiaro_frontend_tb -o $@ $^

# The shim takes the first top module it finds, so the wrapper must be the only one.
$(COSIM)/jiaro_cosim.vvp: $(RTL) $(ROOT)/rtl/jiaro_cosim.sv | $(COSIM)
	$(IVERILOG) -s jiaro_cosim -o $@ $^

$(BUILD) $(COSIM):
	mkdir -p $@

clean:
	rm -f $(BUILD)/jiaro_frontend_tb.vvp $(BUILD)/jiaro_frontend_tb.log $(COSIM)/jiaro_cosim.vvp
