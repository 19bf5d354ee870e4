CONFIG := signoff/urbsigma.toml
CORNERS := tt ss_cold ff_hot
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all sim test unit layout centroid picture signoff edges noise overload loops mirrors dacq tone wakeup crossings transfer clean

all: test

# The committed netlist must equal a fresh run of its generator ([[rebuilt]] in the configuration)
build/gen/range_mirror.spice: tools/gen_range_mirror.tcl
	mkdir -p build/gen
	tclsh $< > $@

build/gen/unit_array.spice: tools/gen_unit_array.tcl
	mkdir -p build/gen
	tclsh $< > $@

# What every simulation needs: the generated netlists to compare and the drawn cell
BUILT := build/gen/range_mirror.spice build/gen/unit_array.spice layout

# Whole modulator at typical, DC input of 0.37 FS in both ranges
sim: $(BUILT)
	signoff sim $(CONFIG) dc --corner tt

unit:
	tclsh tests/run.tcl

# Magic exits 0 even when the script stops on an error, so its log and the GDS
# are checked.
layout:
	rm -rf build/layout
	mkdir -p build/layout
	cd build/layout && $(MAGIC) ../../layout/unit_array.tcl < /dev/null > magic.log 2>&1
	@if grep -q Error build/layout/magic.log || [ ! -s build/layout/unit_array.gds ]; then \
		cat build/layout/magic.log; echo "layout: Magic did not finish unit_array" >&2; exit 1; fi

centroid: layout
	tclsh tools/centroid.tcl build/layout/unit_array.mag

picture: layout
	$(PYTHON_EXE) layout/unit_array_png.py build/layout/unit_array.gds doc/unit_array.png

signoff: $(BUILT)
	signoff run $(CONFIG)
	signoff run signoff/unit_array.toml

test: unit centroid signoff

# Records outside CI
edges noise mirrors loops dacq tone wakeup: $(BUILT)
	for corner in $(CORNERS); do signoff sim $(CONFIG) $@ --corner $$corner --samples 0 || exit 1; done

# Shortest bench of each block at the crossings of process, supply, temperature and passives
CROSSINGS := ss_cold_rc_typ ff_hot_low_vdd ss_rc_low_cold ss_rc_low_hot ff_rc_high_cold ff_rc_high_hot
CROSSING_BENCHES := ota1 ota2 loops mirrors tone wakeup edges dc

crossings: $(BUILT)
	mkdir -p build/crossings
	for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do \
		signoff sim crossings/crossings.toml $$bench --corner $$corner --samples 0 > build/crossings/$$bench.$$corner.txt || exit 1; \
	done; done
	grep -h '^row' build/crossings/*.txt

# Bitstream mean over the input range at typical, both ranges
TRANSFER_LEVELS := 0.05,0.1,0.15,0.2,0.25,0.3,0.37,0.4,0.45,0.5,0.55,0.6,0.65,0.7,0.75,0.8,0.85,0.9,0.95

transfer: $(BUILT)
	signoff sim $(CONFIG) dc --corner tt --at level=$(TRANSFER_LEVELS)

overload: $(BUILT)
	signoff sim $(CONFIG) overload --corner tt --at overload=1

clean:
	rm -rf build
