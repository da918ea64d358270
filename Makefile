PYTHON ?= python3
CONFIG = signoff/quivra.toml

.PHONY: all modulator test signoff tables ron clean

all: test

# whole modulator at typical in both modes: bitstream mean, start-up and power
modulator:
	signoff sim $(CONFIG) mod_dc --corner tt

# the project's own tests, then the whole sign-off
test:
	$(PYTHON) -m pytest -q tests
	signoff run $(CONFIG)

tables:
	$(PYTHON) tools/gmid.py
	$(PYTHON) tools/delay.py

ron:
	$(PYTHON) tools/ron_sweep.py

clean:
	rm -rf build
