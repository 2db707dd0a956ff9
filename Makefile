SIGNOFF ?= signoff
PYTHON ?= python3
CONFIG := signoff/crown_trim.toml
RECORDS := benches/records.toml

.PHONY: all netlists schematics sar powerup slow-ramp supply-dip reset-seeds deps test check clean

all: netlists sar

netlists:
	$(MAKE) -C design/xschem netlists

schematics:
	$(MAKE) -C design/xschem schematics

sar:
	$(MAKE) -C design/rtl sar_cosim

powerup: all
	$(SIGNOFF) sim $(CONFIG) powerup --corner tt --samples 0 | tee build/powerup.log
	@grep -o 't_ready_us=[^,]*, vref_v=[^,]*' build/powerup.log

# recorded runs, too long for sign-off
slow-ramp: all
	mkdir -p build/records
	$(SIGNOFF) sim $(RECORDS) slow_ramp --corner ss_cold,ff_hot -j 2 --out build/records/slow_ramp \
	  > build/records/slow_ramp.log 2>&1; status=$$?; cat build/records/slow_ramp.log; exit $$status

supply-dip: all
	mkdir -p build/records
	$(SIGNOFF) sim $(RECORDS) supply_dip --corner tt,ss_cold,ff_hot -j 2 --out build/records/supply_dip \
	  > build/records/supply_dip.log 2>&1; status=$$?; cat build/records/supply_dip.log; exit $$status

reset-seeds: all
	mkdir -p build/records
	$(SIGNOFF) sim $(RECORDS) reset --corner tt --samples 20 -j 2 --out build/records/reset_seeds \
	  > build/records/reset_seeds.log 2>&1; status=$$?; cat build/records/reset_seeds.log; exit $$status

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check pytest numpy

test:
	$(PYTHON) -m pytest -q tests

# the committed schematics must be what their tables type out
check: deps schematics all test
	git diff --exit-code --stat -- design/xschem
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build
