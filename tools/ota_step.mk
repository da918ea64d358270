# closed-loop step of each ota beside its loop bench at ss_cold and ff_hot, both modes
# the second ota's ph2 step at ff_hot in narrow mode, where its loop bench reads ph2 lower
.PHONY: ota-step
ota-step: gds
	signoff sim $(CONFIG) ota1_loop ota2_loop --corner ss_cold --samples 0 --at mode=0,1 -j $(JOBS) --out build/ota-step/loop_ss_cold
	signoff sim $(CONFIG) ota1_loop ota2_loop --corner ff_hot --samples 0 --at mode=0,1 -j $(JOBS) --out build/ota-step/loop_ff_hot
	signoff sim tools/ota_step.toml ota1_step ota2_step --corner ss_cold --samples 0 --at mode=0,1 -j $(JOBS) --out build/ota-step/step_ss_cold
	signoff sim tools/ota_step.toml ota1_step ota2_step --corner ff_hot --samples 0 --at mode=0,1 -j $(JOBS) --out build/ota-step/step_ff_hot
	signoff sim tools/ota_step.toml ota2_step --corner ff_hot --samples 0 --at mode=0 --at phase=2 -j $(JOBS) --out build/ota-step/step_ff_hot_ph2
