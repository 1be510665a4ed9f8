CONFIG := signoff/meisa_band.toml
BENCH ?= trim
CORNER ?= tt
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: trim test sim blocks lock

# trim the section at typical from its pins
trim:
	signoff sim $(CONFIG) trim --corner tt --samples 0

# unit tests, then every sign-off configuration
test:
	python3 -m pytest -q tests
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

# one bench at one corner, e.g. make sim BENCH=tone CORNER=ss_hot
sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples 0

# block benches at every corner
blocks:
	for bench in ota_hi bias idac; do \
		for corner in tt ss_cold ss_hot ff_cold ff_hot; do \
			signoff sim $(CONFIG) $$bench --corner $$corner --samples 0 --schematic | head -1 || exit 1; \
		done; \
	done

# refresh the copy of the locked limits
lock:
	rsync -rl --exclude pending ../shared/lock/ .
