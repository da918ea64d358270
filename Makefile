PYTHON ?= python3
CONFIG = signoff/quivra.toml
JOBS ?= 8

.PHONY: all modulator blocks test signoff tables ron clean gds

all: test

# whole modulator at typical in both modes: bitstream mean, start-up and power
modulator: gds
	signoff sim $(CONFIG) mod_dc --corner tt --samples 0 -j $(JOBS) --out build/modulator

# every block bench at typical, both modes where the bench takes a mode
blocks: gds
	signoff sim $(CONFIG) sampler ota1_loop ota2_loop comparator int1_settle clockgen --corner tt --samples 0 -j $(JOBS) --out build/blocks

# the project's own tests, then the whole sign-off of the drawn sampler and of the modulator
test: gds
	$(PYTHON) -m pytest -q tests
	signoff run signoff/sampler.toml -j $(JOBS)
	signoff run $(CONFIG) -j $(JOBS)

signoff: gds
	signoff run signoff/sampler.toml -j $(JOBS)
	signoff run $(CONFIG) -j $(JOBS)

# the sampler's gds, which every whole-circuit bench simulates extracted
gds:
	$(PYTHON) layout/sampler.py

tables:
	$(PYTHON) tools/gmid.py
	$(PYTHON) tools/delay.py

ron:
	$(PYTHON) tools/ron_sweep.py

clean:
	rm -rf build

# the sampler's layout, then its picture
.PHONY: layout
layout: gds
	$(PYTHON) layout/plot.py

# both loop benches over eight fixed-seed mismatch samples at typical, both modes
.PHONY: ota-mismatch
ota-mismatch: gds
	signoff sim $(CONFIG) ota1_loop ota2_loop --corner tt --samples 8 --at mode=0,1 -j $(JOBS) --out build/ota-mismatch
