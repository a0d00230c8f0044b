# Jiaro channel pair

CORNER ?= tt
BENCH ?= whole
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all whole bench cosim test test-scripts test-rtl signoff clean

all: whole

cosim:
	$(MAKE) -C tests/rtl cosim ROOT=$(CURDIR)

# whole circuit at one corner; the script prints each decoded level
whole: cosim
	signoff sim signoff/jiaro.toml whole --corner $(CORNER) --out build/sim/whole-$(CORNER)
	@grep -h "^level" build/sim/whole-$(CORNER)/spec/whole/$(CORNER)/post.log

# any bench while designing, e.g. make bench BENCH=vco CORNER=fast
bench: cosim
	signoff sim signoff/jiaro.toml $(BENCH) --corner $(CORNER) --out build/sim/$(BENCH)-$(CORNER)

test: test-scripts test-rtl signoff

test-scripts:
	tclsh tests/scripts/all.tcl

test-rtl:
	$(MAKE) -C tests/rtl test ROOT=$(CURDIR)

signoff: cosim
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

clean:
	rm -rf build
