CONFIG := signoff/urbsigma.toml
CORNERS := tt ss_cold ff_hot
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all sim test unit layout centroid picture signoff flow decimator edges noise overload loops mirrors dacq tone wakeup step swing crossings looptone transfer plots-tools datasheet waves clean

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

# Decimator through the stock OpenROAD flow, timed at the slow and fast corners
flow:
	tclsh flow/run.tcl

# Records outside CI
edges noise mirrors loops dacq tone wakeup step swing: $(BUILT)
	for corner in $(CORNERS); do signoff sim $(CONFIG) $@ --corner $$corner --samples 0 || exit 1; done

# Whole-loop tone record on transistors (bench/looptone.spice: the specification's tone, 200
# settling and 4096 recorded clocks, noise-free, reltol 1e-4), both ranges at tt, ss_cold and
# ff_hot, each run on one signoff worker with one ngspice thread; then the model at the same
# corners, whose record_* figures are the same record with its noise off.
LOOPTONE := build/looptone
looptone: $(BUILT)
	rm -rf $(LOOPTONE)
	mkdir -p $(LOOPTONE)
	signoff sim $(CONFIG) looptone --corner tt,ss_cold,ff_hot --at range=0,1 --samples 0 \
		--out $(LOOPTONE)/transistors > $(LOOPTONE)/transistors.txt 2>&1
	signoff sim $(CONFIG) model --corner tt,ss_cold,ff_hot --out $(LOOPTONE)/model \
		> $(LOOPTONE)/model.txt 2>&1
	$(MAKE) plots-tools
	gnuplot -e "input='$(LOOPTONE)/transistors/spec/looptone/ff_hot_range_0.0/looptone_spectrum.txt'; output='doc/looptone_ff_hot.png'; heading='Whole loop on transistors'; range_name='ff_hot, 5 uA range, 1 pF at IIN, 4096 clocks, Hann'; run='make looptone: signoff sim looptone --corner ff_hot --at range=0, $(RUN_DATE)'" doc/plots/spectrum.gp
	grep -h '^looptone ' $(LOOPTONE)/transistors.txt
	grep -h '^model ' $(LOOPTONE)/model.txt | grep -o '^model [a-z_]*\|record_[a-z0-9_]* *= *[-0-9.e+]*'

# Shortest bench of each block at the crossings of process, supply, temperature and passives.
# signoff sim exits non-zero when a row misses, and a miss is part of the record, so the sweep
# goes on past it. A bench that printed no figures at a crossing fails the target at the end.
CROSSINGS := ss_cold_rc_typ ff_hot_low_vdd ss_rc_low_cold ss_rc_low_hot ff_rc_high_cold ff_rc_high_hot
CROSSING_BENCHES := ota1 ota2 loops mirrors tone wakeup edges swing dc

crossings: $(BUILT)
	rm -rf build/crossings
	mkdir -p build/crossings
	for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do \
		signoff sim crossings/crossings.toml $$bench --corner $$corner --samples 0 \
			--out build/crossings/$$bench.$$corner > build/crossings/$$bench.$$corner.txt 2>&1; \
	done; done
	grep -h '^row' build/crossings/*.txt
	@status=0; for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do \
		grep -q "^$$bench $$corner" build/crossings/$$bench.$$corner.txt || \
			{ echo "crossings: $$bench printed no figures at $$corner" >&2; status=1; }; \
	done; done; exit $$status

# Bitstream mean over the input range at typical, both ranges, RSTN released at a falling CLK edge
TRANSFER_LEVELS := 0.01,0.02,0.05,0.1,0.15,0.2,0.25,0.3,0.37,0.4,0.45,0.5,0.55,0.6,0.65,0.7,0.75,0.8,0.85,0.9,0.95

transfer: $(BUILT)
	signoff sim $(CONFIG) dc --corner tt --at level=$(TRANSFER_LEVELS) --at lead=2.5e-7

overload: $(BUILT)
	signoff sim $(CONFIG) overload --corner tt --at overload=1

# gnuplot for the datasheet plots in doc/plots
plots-tools:
	@command -v gnuplot >/dev/null || { apt-get update && DEBIAN_FRONTEND=noninteractive apt-get install -y gnuplot-nox; }

# Decimator bench around the model and its reset test in Icarus
decimator:
	tclsh tools/decimator.tcl

# Datasheet plots from runs at typical: the model's spectra, the transfer error on transistors
# and the wake-up waveform. Each plot names the run that made it.
DATASHEET := build/datasheet
RUN_DATE = $(shell date +%F)

datasheet: plots-tools $(BUILT) picture
	rm -rf $(DATASHEET)
	mkdir -p $(DATASHEET)
	signoff sim $(CONFIG) model --corner tt --out $(DATASHEET)/model
	signoff sim $(CONFIG) wakeup --corner tt --out $(DATASHEET)/wakeup
	@# The sweep takes the dc rows outside their own levels, where a row can miss, so
	@# signoff's status is not used; the next step fails unless all 42 cases gave their bits.
	-signoff sim $(CONFIG) dc --corner tt --at level=$(TRANSFER_LEVELS) --at lead=2.5e-7 --out $(DATASHEET)/transfer
	tclsh tools/datasheet.tcl transfer $(DATASHEET)/transfer/spec/dc $(DATASHEET)/transfer.txt 42
	tclsh tools/datasheet.tcl wakeup $(DATASHEET)/wakeup/spec/wakeup/tt/wakeup_wave.txt $(DATASHEET)/wakeup.txt
	gnuplot -e "input='$(DATASHEET)/model/spec/model/tt/spectrum_0_10p.txt'; output='doc/spectrum_low.png'; range_name='5 uA range, 10 pF at IIN'; run='signoff sim model --corner tt, $(RUN_DATE)'" doc/plots/spectrum.gp
	gnuplot -e "input='$(DATASHEET)/model/spec/model/tt/spectrum_1_10p.txt'; output='doc/spectrum_high.png'; range_name='50 uA range, 10 pF at IIN'; run='signoff sim model --corner tt, $(RUN_DATE)'" doc/plots/spectrum.gp
	gnuplot -e "input='$(DATASHEET)/transfer.txt'; output='doc/transfer.png'; run='make datasheet: signoff sim dc --corner tt at 21 levels, $(RUN_DATE)'" doc/plots/transfer.gp
	gnuplot -e "input='$(DATASHEET)/wakeup.txt'; output='doc/wakeup.png'; ylabel='V, or uA for dac1'; run='signoff sim wakeup --corner tt, 0.37 FS, 5 uA range, $(RUN_DATE)'" doc/plots/waves.gp

# Loop nodes at ss_cold, 50 uA range: the release at 0.02 FS, and the step from 0.9 to 0.05 FS
# and back. Each signoff sim must come down to one case, or the conversion refuses the files.
WAVES := build/waves

waves: plots-tools $(BUILT)
	rm -rf $(WAVES)
	mkdir -p $(WAVES)
	-signoff sim $(CONFIG) dc --corner ss_cold --at level=0.02 --at range=1 --at lead=2.5e-7 --at wave=1 --out $(WAVES)/release
	-signoff sim $(CONFIG) step --corner ss_cold --at range=1 --at wave=1 --out $(WAVES)/step
	tclsh tools/datasheet.tcl loop $(WAVES)/release/spec/dc/*/dc_wave.txt $(WAVES)/release.txt 11 60
	tclsh tools/datasheet.tcl loop $(WAVES)/step/spec/step/*/dc_wave.txt $(WAVES)/step.txt 58 158
	gnuplot -e "input='$(WAVES)/release.txt'; output='doc/release_ss_cold.png'; title='RSTN release at 12 us, 0.02 FS, 50 uA range, ss_cold'; run='make waves: signoff sim dc --corner ss_cold, $(RUN_DATE)'" doc/plots/waves.gp
	gnuplot -e "input='$(WAVES)/step.txt'; output='doc/step_ss_cold.png'; title='IIN from 0.9 to 0.05 FS at 60.4 us and back at 108.9 us, 50 uA range, ss_cold'; run='make waves: signoff sim step --corner ss_cold, $(RUN_DATE)'" doc/plots/waves.gp

clean:
	rm -rf build
