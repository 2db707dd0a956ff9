SIGNOFF ?= signoff
PYTHON ?= python3
CONFIG := signoff/crown_trim.toml
CONFIGS := signoff/ct_core.toml signoff/ct_amp_input.toml $(CONFIG)
RECORDS := benches/records.toml
JOBS ?= $(shell nproc)
CROSSINGS := ff_hot_low_supply,ss_cold_low_rc,ff_hot_high_rc

.PHONY: all netlists sar layout pictures powerup slow-ramp supply-dip reset-seeds corner-seeds crossings deps test check clean

all: netlists sar layout

netlists:
	$(MAKE) -C design/xschem netlists

layout:
	$(MAKE) -C layout layout

pictures:
	$(MAKE) -C layout pictures

sar:
	$(MAKE) -C design/rtl sar_cosim

powerup: all
	$(SIGNOFF) sim $(CONFIG) powerup --corner tt --samples 0 | tee build/powerup.log
	@grep -o 't_ready_us=[^,]*, vref_v=[^,]*' build/powerup.log

# recorded runs, too long for sign-off
slow-ramp: all
	mkdir -p build/records
	$(SIGNOFF) sim $(RECORDS) slow_ramp --corner ss_cold,ff_hot -j $(JOBS) --out build/records/slow_ramp \
	  > build/records/slow_ramp.log 2>&1; status=$$?; cat build/records/slow_ramp.log; exit $$status

supply-dip: all
	mkdir -p build/records
	$(SIGNOFF) sim $(RECORDS) supply_dip --corner tt,ss_cold,ff_hot -j $(JOBS) --out build/records/supply_dip \
	  > build/records/supply_dip.log 2>&1; status=$$?; cat build/records/supply_dip.log; exit $$status

reset-seeds: all
	mkdir -p build/records
	$(SIGNOFF) sim $(RECORDS) reset --corner tt --samples 20 -j $(JOBS) --out build/records/reset_seeds \
	  > build/records/reset_seeds.log 2>&1; status=$$?; cat build/records/reset_seeds.log; exit $$status

corner-seeds: all
	mkdir -p build/records
	$(SIGNOFF) sim $(CONFIG) powerup --corner ss_cold,ff_hot --samples 20 -j $(JOBS) --out build/records/corner_seeds \
	  > build/records/corner_seeds.log 2>&1; status=$$?; cat build/records/corner_seeds.log; exit $$status

# each block's shortest bench where the specification's ranges cross
crossings: all
	mkdir -p build/records
	$(SIGNOFF) sim $(RECORDS) powerup loop startup reset reset_fast dac_endpoints --corner $(CROSSINGS) --samples 0 -j $(JOBS) \
	  --out build/records/crossings > build/records/crossings.log 2>&1; status=$$?; cat build/records/crossings.log; exit $$status

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check pytest numpy

test:
	$(PYTHON) -m pytest -q tests

check: deps all test
	status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; exit $$status

clean:
	rm -rf build
