CONFIG := signoff/meisa_band.toml
BENCH ?= trim
CORNER ?= tt
comma := ,

.PHONY: trim test sim blocks reach toneprobe cascade crossings plots lock layout layout-png model trim-records supply-blocks

# trim the section at typical from its pins
# signoff shows a bench's output only when the bench ends, so each probe is shown from the
# bench's log while it runs
TRIM_LOG := build/signoff/meisa_band.sim.trim/spec/trim/tt/command.log
trim:
	rm -f $(TRIM_LOG)
	signoff sim $(CONFIG) trim --corner tt --samples 0 & sim=$$!; \
	tail -n +1 -F -s 0.2 --pid=$$sim $(TRIM_LOG) 2>/dev/null | grep --line-buffered '^apply'; \
	wait $$sim

# unit tests, then every sign-off configuration on the drawn core
# The two configurations do not depend on each other, so they run side by side, seven and one
# runs at a time, eight in all: 24 probes took 41 s five at a time and 27 s eight at a time on
# this 8-core host (Design failures, Trim cost in CI). The core's report follows the section's.
test: layout model
	python3 -m pytest -q tests
	mkdir -p build
	signoff run -j 1 signoff/meisa_core.toml > build/meisa_core.run.log 2>&1 & core=$$!; \
	signoff run -j 7 signoff/meisa_band.toml; band=$$?; \
	wait $$core; core_status=$$?; \
	cat build/meisa_core.run.log; \
	test $$band = 0 && test $$core_status = 0

# one bench at one corner, e.g. make sim BENCH=tone CORNER=ss_hot
sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples 0

# block benches at every corner
blocks:
	for bench in ota bias idac buffer; do \
		for corner in tt ss_cold ss_hot ff_cold ff_hot; do \
			signoff sim $(CONFIG) $$bench --corner $$corner --samples 0 --schematic || exit 1; \
		done; \
	done

# trim range at every code, recorded in doc/trim_range.rst
reach:
	for corner in ss_hot ff_cold; do \
		signoff sim $(CONFIG) reach --corner $$corner --samples 0 || exit 1; \
		cat build/signoff/meisa_band.sim.reach/spec/reach/$$corner/command.log; \
	done

# phase at 52 kHz from a 20 mV transient tone against the AC probe, at the trimmed codes
toneprobe:
	signoff sim $(CONFIG) toneprobe --corner tt --samples 0

# trim a section from its pins, then the next one on its v1p/v1n through it, recorded in
# doc/cascade.rst
cascade:
	signoff sim $(CONFIG) cascade --corner tt --samples 0

# shortest benches at the crossings of records/meisa_band.toml, recorded in doc/crossings.rst
crossings:
	for corner in ff_hot_low_supply ff_cold_cap_high; do \
		for bench in trim tone cmloop powerup; do \
			signoff sim records/meisa_band.toml $$bench --corner $$corner --samples 0 || exit 1; \
		done; \
		for bench in ota bias idac buffer; do \
			signoff sim records/meisa_band.toml $$bench --corner $$corner --samples 0 --schematic || exit 1; \
		done; \
	done

# codes, probes and phases of every trim in the last sign-off run, in records/trim_codes.csv
trim-records:
	python3 -m meisa.records --run build/signoff/meisa_band --out records/trim_codes.csv

# datasheet plots: the trimmed response at every corner and the output noise density
ALL_CORNERS := tt,ss_cold,ss_hot,ff_cold,ff_hot,ss_hot_cap_low
plots:
	signoff sim $(CONFIG) reference --corner $(ALL_CORNERS) --samples 0 -j 6 --out build/records/response
	signoff sim $(CONFIG) noise --corner tt,ss_hot,ss_hot_cap_low --samples 0 -j 3 --out build/records/noise
	PYTHONPATH=. python3 doc/plot_response.py doc/response.png \
		$(foreach corner,$(subst $(comma), ,$(ALL_CORNERS)),$(corner)=build/records/response/spec/reference/$(corner)/reference.txt)
	PYTHONPATH=. python3 doc/plot_noise.py doc/noise.png \
		$(foreach corner,tt ss_hot ss_hot_cap_low,$(corner)=build/records/noise/spec/noise/$(corner)/noise_density.txt)

# supply current of each block at the highest DAC code
supply-blocks:
	signoff sim records/meisa_band.toml supply_blocks --corner tt --samples 0 --out build/records/supply_blocks

# refresh the copy of the locked limits
lock:
	rsync -rl --exclude pending ../shared/lock/ .

# meisa_core drawn from its script into build/gds/meisa_core.gds
layout:
	rm -f build/gds/meisa_core.gds
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/meisa_core.tcl </dev/null
	test -s build/gds/meisa_core.gds

# the model OTA compiled for ngspice into build/ota.osdi
model:
	mkdir -p build
	openvaf model/ota.va -o build/ota.osdi

# picture of the meisa_core layout
layout-png: layout
	$(PYTHON_EXE) layout/meisa_core_png.py build/gds/meisa_core.gds doc/meisa_core_layout.png

.PHONY: linearity drift drift-samples drift-samples-cold drift-codes trim-seeds

# gain, THD and 1 dB compression against the tone amplitude at tt and ss_cold, the two
# corners at once, recorded in doc/linearity.rst
linearity:
	mkdir -p build/records
	signoff sim records/meisa_band.toml linearity --corner tt --samples 0 \
		--out build/records/linearity_tt > build/records/linearity_tt.out 2>&1 & typical=$$!; \
	signoff sim records/meisa_band.toml linearity --corner ss_cold --samples 0 \
		--out build/records/linearity_ss_cold > build/records/linearity_ss_cold.out 2>&1 & cold=$$!; \
	wait $$typical; typical_status=$$?; wait $$cold; cold_status=$$?; \
	for corner in tt ss_cold; do \
		cat build/records/linearity_$$corner.out build/records/linearity_$$corner/spec/linearity/$$corner/command.log; \
	done; \
	test $$typical_status = 0 && test $$cold_status = 0
	PYTHONPATH=. python3 doc/plot_linearity.py build/records/linearity_tt/spec/linearity/tt/command.log \
		build/records/linearity_ss_cold/spec/linearity/ss_cold/command.log doc/linearity.png

# f0 and peak gain at the codes of a trim at 27 C and 1.8 V, over temperature and supply, with
# the iref pin and with the tracking reference, at tt; recorded in doc/drift.rst
drift:
	mkdir -p build/records
	signoff sim records/meisa_band.toml drift --corner tt --samples 0 --out build/records/drift_tt \
		> build/records/drift_tt.out 2>&1 & pin=$$!; \
	signoff sim records/meisa_band.toml track_drift --corner tt --samples 0 \
		--out build/records/track_drift_tt > build/records/track_drift_tt.out 2>&1 & tracking=$$!; \
	wait $$pin; pin_status=$$?; wait $$tracking; tracking_status=$$?; \
	cat build/records/drift_tt/spec/drift/tt/command.log \
		build/records/track_drift_tt/spec/track_drift/tt/command.log; \
	test $$pin_status = 0 && test $$tracking_status = 0
	PYTHONPATH=. python3 doc/plot_drift.py build/records/drift_tt/spec/drift/tt/command.log \
		build/records/track_drift_tt/spec/track_drift/tt/command.log doc/drift.png

# the tracking drift over 40 mismatch samples at tt, recorded in doc/drift.rst
drift-samples:
	mkdir -p build/records
	signoff sim records/meisa_band.toml track_drift --corner tt --samples 40 -j 8 \
		--out build/records/track_drift_samples

# the tracking drift over 10 mismatch samples at ss_cold on a draw that the sign-off does not
# use (signoff's --seed), recorded in doc/drift.rst; it exits non-zero while the nominal part
# misses drift_tracking_nominal at ss_cold, which the record shows
drift-samples-cold:
	mkdir -p build/records
	signoff sim records/meisa_band.toml track_drift --corner ss_cold --samples 10 --seed 7 -j 8 \
		--out build/records/track_drift_samples_cold

# the trim over 40 mismatch samples at ss_cold in both modes on two draws that the sign-off
# does not use (signoff's --seed), with the step of the carry into the top gain bit, recorded
# in the datasheet (Gain code)
SEEDS := 7 11
trim-seeds:
	mkdir -p build/records
	failed=0; \
	for seed in $(SEEDS); do \
		for bench in trim_carry track_trim_carry; do \
			signoff sim records/meisa_band.toml $$bench --corner ss_cold --samples 40 \
				--seed $$seed -j 8 --out build/records/$${bench}_seed$$seed \
				> build/records/$${bench}_seed$$seed.out 2>&1 || failed=1; \
			echo "seed $$seed:"; grep mismatch build/records/$${bench}_seed$$seed.out; \
		done; \
	done; \
	test $$failed = 0

# the tracking drift with the codes forced at strings 2 to 7 and DAC 0, 16 and 31 at tt, with
# the operating figures and T beside each point, recorded in doc/drift.rst
DRIFT_CODES_LOG := build/records/drift_codes/spec/drift_codes/tt/command.log
drift-codes:
	mkdir -p build/records
	signoff sim records/meisa_band.toml drift_codes --corner tt --samples 0 \
		--out build/records/drift_codes > build/records/drift_codes.out 2>&1; \
	status=$$?; \
	cat build/records/drift_codes.out; \
	sed -n '/^f0 change from/,$$p' $(DRIFT_CODES_LOG); \
	test $$status = 0

.PHONY: calibration untrimmed

# model section at every code and corner, with the trim steps, recorded in doc/calibration.rst
calibration:
	mkdir -p build/records
	signoff sim records/meisa_band.toml calibration \
		--corner tt,ss_cold,ss_hot,ff_cold,ff_hot,ss_hot_cap_low --samples 0 -j 3 \
		--out build/records/calibration; \
	status=$$?; \
	for corner in tt ss_cold ss_hot ff_cold ff_hot ss_hot_cap_low; do \
		cat build/records/calibration/spec/calibration/$$corner/command.log; \
	done; \
	test $$status = 0

# f0 and peak gain at string 4, DAC 14 at every corner and over the ss_cold samples,
# recorded in doc/untrimmed.rst
untrimmed:
	mkdir -p build/records
	signoff sim records/meisa_band.toml untrimmed \
		--corner tt,ss_cold,ss_hot,ff_cold,ff_hot,ss_hot_cap_low --samples 0 -j 3 \
		--out build/records/untrimmed_corners; \
	corners=$$?; \
	signoff sim records/meisa_band.toml untrimmed --corner ss_cold --samples 40 -j 3 \
		--out build/records/untrimmed_samples; \
	samples=$$?; \
	python3 -m meisa.untrimmed --summary build/records/untrimmed_corners/spec/untrimmed \
		build/records/untrimmed_samples/spec/untrimmed --count 40 && \
	test $$corners = 0 && test $$samples = 0
