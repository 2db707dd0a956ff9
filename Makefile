SIGNOFF ?= signoff
PYTHON ?= python3
CONFIG := signoff/crown_trim.toml

.PHONY: all netlists schematics sar layout powerup deps test check clean

all: netlists sar layout

netlists:
	$(MAKE) -C design/xschem netlists

schematics:
	$(MAKE) -C design/xschem schematics

layout:
	$(MAKE) -C layout layout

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
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build
