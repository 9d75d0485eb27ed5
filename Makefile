CORNER ?= typical
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
OSDI := build/osdi/mems.osdi
GDS := build/gds/core.gds
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: all bench noise test layout render model datasheet clean

all: $(OSDI)

$(OSDI): model/mems.va
	mkdir -p $(dir $@)
	openvaf $< -o $@

# sensor model, whole channel and demodulated output
bench: $(OSDI)
	signoff sim signoff/rhimex.toml chain --corner $(CORNER)

# .noise of the front end in zF/rtHz at fdrive
noise: $(OSDI)
	signoff sim signoff/rhimex.toml frontend --corner $(CORNER)

# core drawn by the kit's generators, then the resistor layers that Magic leaves off
$(GDS): layout/core.tcl layout/fix_resistors.py
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl < /dev/null
	test -s $@
	klayout -zz -r layout/fix_resistors.py -rd gds=$@

# DRC, LVS and extraction, then the loop and front end on the extracted core
layout: $(OSDI) $(GDS)
	signoff run signoff/core.toml
	@python3 -c "import json; f = json.load(open('build/signoff/core/report.json'))['figures']; \
		print('core area %.0f um2, extracted wiring %.1f fF' % (f['core.area_um2'], f['core.wiring_fF']))"
	signoff sim signoff/rhimex.toml loop --corner typical
	signoff sim signoff/rhimex.toml frontend --corner typical

render: doc/core_layout.png

doc/core_layout.png: $(GDS) layout/render.py
	klayout -zz -r layout/render.py -rd gds=$(GDS) -rd png=$@

test: $(OSDI) $(GDS)
	python3 -m pytest -q tests
	for config in $(CONFIGS); do signoff run $$config || exit 1; done
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

model datasheet:
	@echo "make $@: not built yet, see signoff/pending" >&2
	@exit 1

clean:
	rm -rf build
