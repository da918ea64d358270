PYTHON ?= python3
CONFIG = signoff/quivra.toml
JOBS ?= 8

.PHONY: all modulator blocks test signoff tables ron clean gds control-cosim

PDK_ROOT ?= /opt/pdk
HD = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
HD_TT = $(HD)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

all: test

# whole modulator at typical in both modes: bitstream mean, start-up and power
modulator: gds control-cosim
	signoff sim $(CONFIG) mod_dc --corner tt --samples 0 -j $(JOBS) --out build/modulator

# every block bench at typical, both modes where the bench takes a mode
blocks: gds
	signoff sim $(CONFIG) sampler ota1_loop ota2_loop comparator int1_settle clockgen --corner tt --samples 0 -j $(JOBS) --out build/blocks

# the project's own tests, then the whole sign-off of the drawn sampler and of the modulator
test: gds control-cosim
	$(PYTHON) -m pytest -q tests
	$(MAKE) signoff

# both configurations side by side, the sampler's on a few cores, its log printed once both end
SAMPLER_JOBS ?= 3
signoff: gds control-cosim
	mkdir -p build
	signoff run signoff/sampler.toml -j $(SAMPLER_JOBS) > build/signoff_sampler.log 2>&1 & sampler=$$!; \
	signoff run $(CONFIG) -j $(JOBS); modulator=$$?; \
	wait $$sampler; drawn=$$?; \
	echo "signoff/sampler.toml:"; cat build/signoff_sampler.log; \
	test $$modulator -eq 0 && test $$drawn -eq 0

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

# the first ota's noise held on ci1 with its per-device summary, every corner and both modes
.PHONY: noise-summary
noise-summary: gds
	signoff sim tools/noise.toml ota1_noise --corner tt,ss_cold,ss_hot,ff_hot --samples 0 --at mode=0,1 -j $(JOBS) --out build/noise-summary

# the control logic's synthesised netlist, compiled for ngspice's d_cosim with the kit's cell models
control-cosim: build/control/quivra_control_cosim.vvp

build/control/quivra_control.syn.v: rtl/quivra_control.sv
	mkdir -p build/control
	TMPDIR=/tmp yosys -q -l build/control/synth.log -p "read_slang $<; synth -top quivra_control -flatten; \
	  dfflibmap -liberty $(HD_TT) -dont_use *lpflow*; abc -liberty $(HD_TT) -dont_use *lpflow* -dont_use *probe*; \
	  opt_clean -purge; hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO; \
	  opt_clean; stat -liberty $(HD_TT); write_verilog -noattr -noexpr $@"

build/control/quivra_control_cosim.vvp: build/control/quivra_control.syn.v tb/quivra_control_cosim.sv
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY= -s quivra_control_cosim -o $@ \
	  $(HD)/verilog/primitives.v $(HD)/verilog/sky130_fd_sc_hd.v $^

include model/hysteresis.mk
include tools/plots.mk
include tools/ota_step.mk
