SIGNOFF ?= signoff
PYTHON ?= python3
CONFIG := signoff/crown_trim.toml
CONFIGS := signoff/ct_core.toml signoff/ct_amp_input.toml $(CONFIG)

.PHONY: all netlists schematics sar layout pictures powerup deps test check clean

all: netlists sar layout

netlists:
	$(MAKE) -C design/xschem netlists

schematics:
	$(MAKE) -C design/xschem schematics

layout:
	$(MAKE) -C layout layout

pictures:
	$(MAKE) -C layout pictures

sar:
	$(MAKE) -C design/rtl sar_cosim

powerup: all
	$(SIGNOFF) sim $(CONFIG) powerup --corner tt --samples 0 | tee build/powerup.log
	@grep -o 't_ready_us=[^,]*, vref_v=[^,]*' build/powerup.log

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check pytest numpy

test:
	$(PYTHON) -m pytest -q tests

# the committed schematics must be what their tables type out
check: deps schematics all test
	git diff --exit-code --stat -- design/xschem
	status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; exit $$status

clean:
	rm -rf build
