CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt
CROSSINGS := fast_low_supply,sf_hot,fs_hot,slow_high_rc,fast_low_rc

.PHONY: load test unit signoff layout picture tables blocks offsets crossings ramps datasheet records clean

# the main job: the whole pump at one corner, without the mismatch samples
# the pump core is simulated from its extraction, so its GDS is drawn first
load: layout
	signoff sim signoff/pump.toml load --corner $(CORNER) --samples 0

# the project's tests: unit tests, then every configuration signed off whole
# the pump core's drawing is built from its script first, since no GDS is committed
test: unit layout signoff

layout:
	python3 layout/pump_core.py build/gds/pump_core.gds

# picture of the drawn core for the design notes, through KLayout's Python module
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
picture: layout
	$(KLAYOUT_PYTHON) layout/picture.py build/gds/pump_core.gds doc/pump_core.png

unit:
	python3 -m pytest -q tests

# the configurations run side by side, so that the stage runs and their planted fault share the
# cores with the pump's rows; each run's output is printed once it has ended, in turn
signoff:
	@mkdir -p build/logs; runs=""; \
	for config in $(CONFIGS); do name=$$(basename $$config .toml); \
		signoff run $$config > build/logs/signoff_$$name.log 2>&1 & runs="$$runs $$!:$$name"; done; \
	status=0; for run in $$runs; do wait $${run%%:*} || status=1; cat build/logs/signoff_$${run#*:}.log; done; \
	exit $$status

tables:
	python3 sizing/switch_table.py
	python3 sizing/driver_table.py

blocks:
	signoff sim signoff/pump.toml clockgen driver stage --corner $(CORNER)

# stress at fast, -40 C, no load, with every floating middle node started 1 V off either way
offsets: layout
	signoff sim signoff/pump.toml stress --corner fast --at iload=0 --at temp=-40 --at middle_offset=1,-1 -j 2 --out build/offsets

# block testbenches once at the crossings outside the locked corners, stage at each of its three places
crossings:
	signoff sim tb/crossings.toml clockgen driver --corner $(CROSSINGS) -j 2 --out build/crossings/blocks
	signoff sim tb/crossings.toml stage --corner $(CROSSINGS) --at stage=1,2,3 -j 2 --out build/crossings/stage

# the whole pump while the supply rises over 10 us, EN held low and EN following the supply, at tt and fast
ramps: layout
	signoff sim tb/ramps.toml ramp --corner tt,fast -j 4 --out build/ramps

clean:
	rm -rf build

# datasheet curves and characteristics table from a sign-off run of the pump
# RUN_NAME names the run in the documents, for example RUN_NAME="CI run on commit abc1234"
RUN ?= build/signoff/pump
RUN_NAME ?=
datasheet:
	python3 doc/plots.py $(RUN) $(if $(RUN_NAME),--run "$(RUN_NAME)")

# model records over load, supply and clock at the five corners, outside CI
# a failed corner does not stop the target, so that doc/records.py records it and then fails
records: layout
	-signoff sim tb/records.toml records --corner tt,slow,fast,sf,fs -j 3 --out build/records
	python3 doc/records.py build/records
