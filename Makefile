CORNER ?= typical
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
OSDI := build/osdi/mems.osdi build/osdi/channel.osdi
GDS := build/gds/core.gds build/gds/bias.gds build/gds/buffer.gds build/gds/demod.gds
PICTURES := $(patsubst build/gds/%.gds,doc/%_layout.png,$(GDS))
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

# CROSSINGS
CROSSING_CONFIG := crossings/rhimex.toml
# ss_bcs_hot and ff_wcs_cold were mended and are corners of signoff/rhimex.toml too
CROSSING_CORNERS := slow_hot fast_cold fast_low_supply ss_bcs_cold ss_bcs_hot ff_wcs_cold ff_wcs_hot
CROSSING_BENCHES := loop frontend thd startup supply chain finder sequencing
CROSSING_JOBS ?= 3
# longest bench first, so that the slots end together
CROSSING_RUNS := $(foreach bench,finder supply chain sequencing thd frontend startup loop,$(foreach corner,$(CROSSING_CORNERS),build/crossings/$(corner)/$(bench).status))

.PHONY: all bench noise finder finder-cases rtl flow flow-render test crossings crossing-runs layout render model model-sweep datasheet clean

all: $(OSDI)

build/osdi/%.osdi: model/%.va
	mkdir -p $(dir $@)
	openvaf $< -o $@

# USER RUNS
# One bench at CORNER. --corner judges every row of the bench there, typical-only rows too, so a
# missed row is listed with its reason and leaves make's status alone. A run that failed, or a
# row that got no figure, fails the target.
USER_RUNS := build/user
define user_run
	mkdir -p $(USER_RUNS)/$(CORNER)
	{ signoff sim signoff/rhimex.toml $(1) --corner $(CORNER) $(2) 2> $(USER_RUNS)/$(CORNER)/$(1).err; \
		echo $$? > $(USER_RUNS)/$(CORNER)/$(1).status; } | tee $(USER_RUNS)/$(CORNER)/$(1).log
	@cat $(USER_RUNS)/$(CORNER)/$(1).err >&2
	@python3 -m measure.user --config signoff/rhimex.toml --runs $(USER_RUNS) --corner $(CORNER) --bench $(1)
endef

# sensor model, whole channel and demodulated output
bench: $(OSDI) $(GDS)
	$(call user_run,chain)

# .noise of the front end in zF/rtHz at fdrive
noise: $(OSDI) $(GDS)
	$(call user_run,frontend)

# each block drawn by the kit's generators, then the resistor layers that Magic leaves off
build/gds/%.gds: layout/%.tcl layout/draw.tcl layout/fix_resistors.py
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl < /dev/null
	test -s $@
	klayout -zz -r layout/fix_resistors.py -rd gds=$@

# a whole find on transistors, the logic and the readout in passes
finder: $(OSDI) $(GDS)
	$(call user_run,finder)

# finds at typical near both ends of the resonance range and at 2.5 T, outside CI
finder-cases: $(OSDI) $(GDS)
	signoff sim benches/finder_cases.toml finder_low finder_high finder_field --corner typical --samples 0 -j 3

# the finder's Icarus benches, whole finds and the reset, then the logic's cells from yosys
rtl:
	sh benches/rtl.sh finder_rtl
	sh benches/rtl.sh finder_reset
	sh benches/logic_count.sh

# DRC, LVS and extraction of every drawn block, then the loop and front end on the extracted blocks
DRAWN := $(patsubst build/gds/%.gds,%,$(GDS))
layout: $(OSDI) $(GDS)
	for block in $(DRAWN); do signoff run signoff/$$block.toml || exit 1; done
	@for block in $(DRAWN); do python3 -c "import json, sys; name = sys.argv[1]; \
		f = json.load(open(f'build/signoff/{name}/report.json'))['figures']; \
		print('%s area %.0f um2, extracted wiring %.1f fF' % (name, f[name + '.area_um2'], f[name + '.wiring_fF']))" $$block; done
	signoff sim signoff/rhimex.toml loop --corner typical
	signoff sim signoff/rhimex.toml frontend --corner typical

render: $(PICTURES)

$(PICTURES): doc/%_layout.png: build/gds/%.gds layout/render.py
	klayout -zz -r layout/render.py -rd gds=$< -rd png=$@

# Every configuration runs whole at the same time as the others, so the drawn blocks' short runs
# fill the cores that the channel's long runs leave idle. Each log is printed once all have ended.
VERDICTS := $(patsubst signoff/%.toml,build/test/%.log,$(CONFIGS))

test: $(OSDI) $(GDS)
	python3 -m pytest -q tests
	rm -rf build/test
	$(MAKE) --no-print-directory -k -j$(words $(CONFIGS)) $(VERDICTS); status=$$?; \
		for log in $(VERDICTS); do cat $$log; done; exit $$status
	@echo "Open items (signoff/pending):"
	@if [ -s signoff/pending ]; then cat signoff/pending; else echo "none"; fi

build/test/%.log: $(OSDI) $(GDS)
	mkdir -p $(dir $@)
	signoff run signoff/$*.toml > $@.part 2>&1; status=$$?; mv $@.part $@; exit $$status

# each block's shortest bench at every crossing of the supply, temperature and corner ranges
crossings: $(OSDI) $(GDS)
	rm -rf build/crossings
	$(MAKE) --no-print-directory -j$(CROSSING_JOBS) crossing-runs
	python3 crossings/table.py --config $(CROSSING_CONFIG) --runs build/crossings \
		--benches $(CROSSING_BENCHES) --cases $(CROSSING_CORNERS) > build/crossings.rst
	mv build/crossings.rst doc/crossings.rst

crossing-runs: $(CROSSING_RUNS)

# A missed row makes signoff exit 1, so the status is kept for the table and the run goes on.
# Each case is one nominal run: the mismatch rows are sampled at typical by the project's configuration.
build/crossings/%.status: $(OSDI) $(GDS)
	mkdir -p $(dir $@)
	signoff sim $(CROSSING_CONFIG) $(notdir $*) --corner $(notdir $(patsubst %/,%,$(dir $*))) --samples 0 -j 1 \
		--out build/crossings/$*.out > build/crossings/$*.log 2> build/crossings/$*.err; \
		echo $$? > $@

# channel model fitted from the block runs at CORNER, against the transistors
model: $(OSDI) $(GDS)
	$(call user_run,model,--samples 0)
	@cat build/signoff/rhimex.sim.model/spec/model/$(CORNER)/command.log

# demodulated output from 1 fF of C1 - C2 to full scale on the model, three points on the transistors
model-sweep: build/model/$(CORNER)/sweep.csv

build/model/%/sweep.csv: $(OSDI) $(GDS) $(wildcard circuit/*.spice model/*.py model/decks/*.sp) model/sweep.toml
	signoff sim model/sweep.toml model_sweep --corner $* --samples 0
	mkdir -p $(dir $@)
	cp build/signoff/sweep.sim.model_sweep/spec/model_sweep/$*/sweep.csv $@

# FINDER FLOW
FLOW_RUN := build/signoff/rhimex.sim.finder_flow
FLOW_GDS := spec/finder_flow/typical/flow/results/ihp-sg13g2/finder/base/6_final.gds

# The finder logic through the stock ORFS flow, its routed netlist in Icarus and its power. A
# missed row makes signoff exit 1, so the layout is drawn first and the status kept.
flow:
	signoff sim signoff/rhimex.toml finder_flow --out $(FLOW_RUN); status=$$?; \
		$(MAKE) --no-print-directory flow-render && exit $$status

# doc/finder_layout.png from the GDS of the last run in FLOW_RUN
flow-render:
	klayout -zz -r flow/render.py -rd gds=$(FLOW_RUN)/$(FLOW_GDS) -rd png=doc/finder_layout.png

# DATASHEET
MODEL_SWEEP := build/model/typical/sweep.csv
SWEEP_RUN := build/signoff/sweep.sim.model_sweep
CURVES := build/datasheet/curves
MODELS := build/datasheet/model
CURVE_CORNERS := typical,slow,fast
JOBS ?= 3

# Every sign-off run is made afresh, and the generator refuses a report whose inputs have changed since.
# The finder's layout picture is drawn from the flow that the sign-off run made.
datasheet: $(OSDI) $(GDS) $(PICTURES)
	rm -f $(MODEL_SWEEP)
	$(MAKE) --no-print-directory $(MODEL_SWEEP)
	for config in $(filter-out signoff/rhimex.toml,$(CONFIGS)); do signoff run -j $(JOBS) $$config || exit 1; done
	signoff run -j $(JOBS) signoff/rhimex.toml
	$(MAKE) --no-print-directory flow-render FLOW_RUN=build/signoff/rhimex
	signoff sim datasheet/rhimex.toml frontend_sweep loop_sweep --corner $(CURVE_CORNERS) --samples 0 \
		-j $(JOBS) --out $(CURVES)
	signoff sim signoff/rhimex.toml model --corner $(CURVE_CORNERS) --samples 0 -j $(JOBS) --out $(MODELS)
	python3 -m datasheet.build --curves $(CURVES) --model $(MODELS) --sweep $(SWEEP_RUN) --corners $(CURVE_CORNERS)

clean:
	rm -rf build
