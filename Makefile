# Jiaro channel pair

CORNER ?= tt
BENCH ?= whole
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all whole bench cosim harness test test-scripts test-python test-rtl signoff cpu clean layout layout-extracted layout-png

all: whole

cosim:
	$(MAKE) -C tests/rtl cosim ROOT=$(CURDIR)

# both channel models with the engine, which the model bench runs
harness:
	$(MAKE) -C model harness ROOT=$(CURDIR)

# whole circuit at one corner; the script prints each decoded level
whole: cosim layout-extracted
	signoff sim signoff/jiaro.toml whole --corner $(CORNER) --out build/sim/whole-$(CORNER)
	@grep -h "^level" build/sim/whole-$(CORNER)/spec/whole/$(CORNER)/post.log

# any bench while designing, e.g. make bench BENCH=vco CORNER=fast
bench: cosim harness layout-extracted
	signoff sim signoff/jiaro.toml $(BENCH) --corner $(CORNER) --out build/sim/$(BENCH)-$(CORNER)

test: test-scripts test-python test-rtl signoff

test-scripts:
	tclsh tests/scripts/all.tcl

# numpy scripts: spectra, the engine's reference and the datasheet's rejection
test-python:
	python3 -m unittest discover -s tests/scripts -p 'test_*.py'

test-rtl:
	$(MAKE) -C tests/rtl test ROOT=$(CURDIR)

signoff: cosim harness layout-extracted
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

# CPU time of every simulation of the last signoff runs, for the README
cpu:
	@for config in $(CONFIGS); do tclsh scripts/cpu_table.tcl build/signoff/$$(basename $$config .toml) || exit 1; done

# drawn core: Magic writes build/layout/jiaro_core.gds, then EXTBlock goes on the rppd
PYTHON_EXE ?= python3
MAGICRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
layout:
	rm -f build/layout/jiaro_core.gds
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/jiaro_core.tcl </dev/null >build/layout/magic.log 2>&1
	@test -s build/layout/jiaro_core.gds || (grep -v '^$$' build/layout/magic.log | tail -20; exit 1)
	$(PYTHON_EXE) layout/add_extblock.py build/layout/jiaro_core.gds

# Magic's flat extraction with parallel fingers merged, which signoff simulates
layout-extracted: layout
	signoff extract signoff/jiaro_core.toml jiaro_core -D merged=
	tclsh scripts/merge_fingers.tcl build/extracted/jiaro_core.spice build/layout/jiaro_core_merged.spice

# datasheet picture, committed
layout-png: layout
	klayout -zz -r scripts/layout_png.py -rd gds=build/layout/jiaro_core.gds -rd png=doc/jiaro_core_layout.png

clean:
	rm -rf build

# Crossed corners, outside CI: each block's short benches at the supply, temperature and
# passive crossings of signoff/crossed/crossed.toml, three simulations at once, then one table
CROSSED_CORNERS := ss_cold_high ff_hot_low ss_hot_low ff_cold_high ss_cold_bcs ff_hot_wcs
CROSSED_RUNS := $(foreach corner,$(CROSSED_CORNERS),vco-$(corner) startup-$(corner) \
	loop-$(corner)-0.75 loop-$(corner)-0.95 psrr-$(corner)-0.75 psrr-$(corner)-0.95 latch-$(corner))

.PHONY: crossed crossed-runs crossed-force

crossed: layout-extracted
	$(MAKE) -j3 crossed-runs
	tclsh signoff/crossed/table.tcl build/crossed signoff/crossed/crossed.toml $(CROSSED_RUNS)

crossed-runs: $(addprefix build/crossed/,$(addsuffix .out,$(CROSSED_RUNS)))

# a failed run is written down and shown in the table, so the other runs still go ahead
build/crossed/%.out: crossed-force
	@mkdir -p build/crossed
	@set -- $(subst -, ,$*); \
	signoff sim signoff/crossed/crossed.toml $$1 --corner $$2 $${3:+--at vin=$$3} -j 1 \
		--out build/crossed/$* >$@ 2>&1; echo "rc=$$?" >>$@; tail -n 3 $@

crossed-force:

# The engine through the kit's stock OpenROAD flow, outside CI: one run of the 13,500-cell engine
# takes over an hour of one core, most of it in pin access and detailed routing.
FLOW_CORES ?= 1
.PHONY: flow
flow:
	rm -rf build/flow-run && mkdir -p build/flow-run
	SIGNOFF_DIR=$(CURDIR)/build/flow-run FLOW_CORES=$(FLOW_CORES) tclsh scripts/flow.tcl >build/flow-run/flow.out 2>&1; \
		status=$$?; cat build/flow-run/flow.out; exit $$status

# datasheet plots, committed: from the last signoff run of signoff/jiaro.toml and the model sweeps
.PHONY: datasheet-plots
datasheet-plots:
	$(MAKE) -s -C model sweeps ROOT=$(CURDIR) > build/model/sweeps.txt
	python3 scripts/datasheet_plots.py --sweeps build/model/sweeps.txt --out doc \
		--model $(foreach corner,tt slow fast,build/signoff/jiaro/spec/model/$(corner)) \
		--psrr $(foreach corner,tt slow fast,build/signoff/jiaro/spec/psrr/$(corner)_vin_0.95)

# Array bench outside CI: one ring with its real latch array, nominal devices, at tt and fast with
# the input at 0.95 and 0.75 V, and at slow at 0.75 V (CI runs slow at 0.95 V with mismatch).
# Each run's wrong decisions and apertures, then the lines of any wrong decision.
ARRAY_RUNS := tt-0.95 tt-0.75 fast-0.95 fast-0.75 slow-0.75

.PHONY: array-corners array-force

array-corners: layout-extracted
	$(MAKE) -j3 $(addprefix build/array/,$(addsuffix .out,$(ARRAY_RUNS)))
	@for run in $(ARRAY_RUNS); do echo "$$run: $$(grep -h ' = ' build/array/$$run/spec/array/*/post.log | tr '\n' ' ')"; done
	@grep -h "^wrong" build/array/*/spec/array/*/post.log || true

build/array/%.out: array-force
	@mkdir -p build/array
	@set -- $(subst -, ,$*); \
	signoff sim signoff/jiaro.toml array --corner $$1 --at vin=$$2 --samples 0 -j 1 \
		--out build/array/$* >$@ 2>&1; echo "rc=$$?" >>$@; tail -n 3 $@

array-force:
