CONFIG := signoff/urbsigma.toml
CORNERS := tt ss_cold ff_hot

.PHONY: all sim test unit signoff edges noise overload loops mirrors dacq wakeup clean

all: test

# The committed netlist must equal a fresh run of its generator ([[rebuilt]] in the configuration)
build/gen/range_mirror.spice: tools/gen_range_mirror.tcl
	mkdir -p build/gen
	tclsh $< > $@

# Whole modulator at typical, DC input of 0.37 FS in both ranges
sim: build/gen/range_mirror.spice
	signoff sim $(CONFIG) dc --corner tt

unit:
	tclsh tests/run.tcl

signoff: build/gen/range_mirror.spice
	signoff run $(CONFIG)

test: unit signoff

# Records outside CI
edges noise mirrors loops dacq wakeup: build/gen/range_mirror.spice
	for corner in $(CORNERS); do signoff sim $(CONFIG) $@ --corner $$corner --samples 0 || exit 1; done

overload: build/gen/range_mirror.spice
	signoff sim $(CONFIG) overload --corner tt --at overload=1

clean:
	rm -rf build
