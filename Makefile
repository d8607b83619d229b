ifndef PDK_ROOT
$(error PDK_ROOT must name the folder that holds ihp-sg13g2)
endif
KIT = $(PDK_ROOT)/ihp-sg13g2
MAGICRC = $(KIT)/libs.tech/magic/ihp-sg13g2.magicrc
export KLAYOUT_PATH = $(KIT)/libs.tech/klayout

CELLS = sil_core
LEAVES = $(wildcard layout/leaf/*.mag)

.PHONY: all views signoff test clean

all: views
	$(MAKE) signoff

views: $(CELLS:%=build/views/%.gds)

build/devices/stamp: layout/devices.py layout/devices.txt
	rm -rf build/devices
	klayout -zz -r layout/devices.py -rd out=build/devices
	touch $@

# Magic writes the GDS, then EXTBlock goes back over the rppd bodies.
build/views/%.gds: layout/leaf/%.mag $(LEAVES) build/devices/stamp layout/assemble.tcl layout/add_extblock.py
	mkdir -p build/views
	CELL=$* MAG=layout/leaf DEVICES=build/devices GDS=$@ \
	    magic -dnull -noconsole -rcfile $(MAGICRC) layout/assemble.tcl </dev/null >build/views/$*.magic.log 2>&1 \
	    || { cat build/views/$*.magic.log; rm -f $@; exit 1; }
	klayout -zz -r layout/add_extblock.py -rd gds=$@ || { rm -f $@; exit 1; }

signoff:
	signoff run signoff/sil_vco.toml $(SIGNOFF_FLAGS)

test:
	python3 tests/run.py

clean:
	rm -rf build
