SIGNOFF ?= signoff
PYTHON ?= python3
CONFIG := signoff/crown_trim.toml
CONFIGS := signoff/ct_core.toml signoff/ct_amp_input.toml $(CONFIG)
RECORDS := benches/records.toml
JOBS ?= $(shell nproc)
comma := ,
CROSSINGS := ff_hot_low_supply,ss_cold_low_rc,ff_hot_high_rc

.PHONY: all netlists sar flow layout pictures powerup slow-ramp supply-dip line-step reset-seeds corner-seeds crossings \
	model-crossings trim-linearity noise-wide datasheet datasheet-deps deps test check clean

all: netlists sar layout

netlists:
	$(MAKE) -C design/xschem netlists

layout:
	$(MAKE) -C layout layout

pictures:
	$(MAKE) -C layout pictures

sar:
	$(MAKE) -C design/rtl sar_cosim

flow:
	$(PYTHON) benches/flow.py

powerup: all
	$(SIGNOFF) sim $(CONFIG) powerup --corner tt --samples 0 | tee build/powerup.log
	@grep -o 't_ready_us=[^,]*, vref_v=[^,]*' build/powerup.log

# recorded runs, too long for sign-off; $(call record,NAME,ARGUMENTS) keeps the log
# and the exit status of signoff sim
define record
	mkdir -p build/records
	$(SIGNOFF) sim $(2) -j $(JOBS) --out build/records/$(1) > build/records/$(1).log 2>&1; \
	  status=$$?; cat build/records/$(1).log; exit $$status
endef

slow-ramp: all
	$(call record,slow_ramp,$(RECORDS) slow_ramp --corner ss_cold$(comma)ff_hot)

supply-dip: all
	$(call record,supply_dip,$(CONFIG) dip --corner tt$(comma)ss_cold$(comma)ff_hot)

line-step: all
	$(call record,line_step,$(RECORDS) line_step --corner tt$(comma)ss_cold$(comma)ff_hot)

reset-seeds: all
	$(call record,reset_seeds,$(RECORDS) reset --corner tt$(comma)ss_cold$(comma)ff_hot --samples 20)

corner-seeds: all
	$(call record,corner_seeds,$(CONFIG) powerup --corner ss_cold$(comma)ff_hot --samples 20)

# each block's shortest bench where the specification's ranges cross
crossings: all
	$(call record,crossings,$(RECORDS) powerup loop startup reset reset_fast dac_endpoints --corner $(CROSSINGS) --samples 0)

# the model's thousand draws at the crossings, the trim at every code, and the noise from 0.1 Hz to 100 kHz
model-crossings: all
	$(call record,model_crossings,$(RECORDS) model --corner $(CROSSINGS))

trim-linearity: all
	$(call record,trim_linearity,$(RECORDS) model_linearity --corner tt$(comma)ss_cold$(comma)ff_hot)

noise-wide: all
	$(call record,noise_wide,$(RECORDS) model_noise --corner tt$(comma)ss_cold$(comma)ff_hot)

# datasheet curves in doc/, outside CI. The plot check is not a test_ file, because only this
# target installs matplotlib, and the histogram comes last because it waits for the model bench.
# signoff sim also fails on a row missed where it does not apply (the supply current at ff_hot),
# so its status is ignored and the plots check that every run printed its last figure.
DATASHEET := build/datasheet
SHEET_CORNERS := tt,ss_cold,ff_hot

datasheet-deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check pytest numpy matplotlib

datasheet: datasheet-deps all
	$(PYTHON) -m pytest -q tests/plots_check.py
	-$(SIGNOFF) sim $(CONFIG) powerup --corner $(SHEET_CORNERS) --samples 0 --at waveform=1 -j 2 --out $(DATASHEET)/powerup
	-$(SIGNOFF) sim $(CONFIG) loop --corner $(SHEET_CORNERS) --samples 0 -j 2 --out $(DATASHEET)/loop
	-$(SIGNOFF) sim $(CONFIG) psrr --corner $(SHEET_CORNERS) --samples 0 -j 2 --out $(DATASHEET)/psrr
	-$(SIGNOFF) sim $(CONFIG) noise --corner tt --samples 0 -j 2 --out $(DATASHEET)/noise
	$(PYTHON) benches/plots.py curves $(DATASHEET) doc
	$(SIGNOFF) sim $(CONFIG) model --corner tt -j 2 --out $(DATASHEET)/model
	$(PYTHON) benches/plots.py histogram $(DATASHEET)/model doc/offset_histogram.png

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check pytest numpy

test:
	$(PYTHON) -m pytest -q tests

check: deps all test
	@echo "open items (signoff/pending):"; cat signoff/pending
	status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; exit $$status

clean:
	rm -rf build
