CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt

.PHONY: load test unit signoff tables blocks clean

# the main job: the whole pump at one corner, without the mismatch samples
load:
	signoff sim signoff/pump.toml load --corner $(CORNER) --samples 0

# the project's tests: unit tests, then every configuration signed off whole
test: unit signoff

unit:
	python3 -m pytest -q tests

signoff:
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

tables:
	python3 sizing/switch_table.py
	python3 sizing/driver_table.py

blocks:
	signoff sim signoff/pump.toml clockgen driver stage --corner $(CORNER)

clean:
	rm -rf build
