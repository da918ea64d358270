PYTHON ?= python3
CONFIG = signoff/quivra.toml
JOBS ?= 8

.PHONY: all modulator blocks test signoff tables ron clean

all: test

# whole modulator at typical in both modes: bitstream mean, start-up and power
modulator:
	signoff sim $(CONFIG) mod_dc --corner tt --samples 0 -j $(JOBS) --out build/modulator

# every block bench at typical, both modes where the bench takes a mode
blocks:
	signoff sim $(CONFIG) sampler ota1_loop ota2_loop comparator int1_settle clockgen --corner tt --samples 0 -j $(JOBS) --out build/blocks

# the project's own tests, then the whole sign-off
test:
	$(PYTHON) -m pytest -q tests
	signoff run $(CONFIG)

signoff:
	signoff run $(CONFIG)

tables:
	$(PYTHON) tools/gmid.py
	$(PYTHON) tools/delay.py

ron:
	$(PYTHON) tools/ron_sweep.py

clean:
	rm -rf build
