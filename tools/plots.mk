# datasheet plots from the run folders of one sign-off run
PLOTS_RUN ?= build/signoff/quivra/spec
PLOTS_LABEL ?= $(PLOTS_RUN)
PLOTS_DIR ?= doc/plots
PLOTS_WORK ?= build/plots
SNDR_CORNER ?= tt
SPECTRUM_CORNER ?= tt
SETTLE_CORNER ?= ss_hot
MOD_DC_CORNER ?= tt

# signoff names a mode's folder mode_0 or mode_0.0
mod_dc_folder = $(or $(wildcard $(PLOTS_RUN)/mod_dc/$(MOD_DC_CORNER)_mode_$(1).0),$(PLOTS_RUN)/mod_dc/$(MOD_DC_CORNER)_mode_$(1))
PLOT = python3 tools/plots.py
PLOT_OPTIONS = --label "$(PLOTS_LABEL)" --work $(PLOTS_WORK)

.PHONY: plots mode-switch

plots:
	$(PLOT) sndr $(PLOTS_RUN)/model/$(SNDR_CORNER) $(PLOTS_DIR)/sndr_$(SNDR_CORNER).png $(PLOT_OPTIONS)
	$(PLOT) spectrum $(PLOTS_RUN)/model/$(SPECTRUM_CORNER) $(PLOTS_DIR)/spectrum_narrow.png --mode narrow $(PLOT_OPTIONS)
	$(PLOT) spectrum $(PLOTS_RUN)/model/$(SPECTRUM_CORNER) $(PLOTS_DIR)/spectrum_wide.png --mode wide $(PLOT_OPTIONS)
	$(PLOT) settle $(PLOTS_RUN)/int1_settle/$(SETTLE_CORNER) $(PLOTS_DIR)/int1_settle_$(SETTLE_CORNER).png $(PLOT_OPTIONS)
	$(PLOT) mod_dc $(call mod_dc_folder,0) $(PLOTS_DIR)/mod_dc_$(MOD_DC_CORNER)_narrow.png $(PLOT_OPTIONS)
	$(PLOT) mod_dc $(call mod_dc_folder,1) $(PLOTS_DIR)/mod_dc_$(MOD_DC_CORNER)_wide.png $(PLOT_OPTIONS)

# whole modulator moved between modes while running, narrow to wide at typical unless told
MODE_SWITCH_OUT ?= build/mode-switch
MODE_SWITCH_CORNER ?= tt
MODE_SWITCH_DIRECTION ?= narrow-to-wide

# the deck runs narrow to wide by default, so only the other direction is set with --at
# signoff names that run's folder CORNER_from_wide_1.0, which the plot's glob picks up
mode_switch_at = $(if $(filter wide-to-narrow,$(MODE_SWITCH_DIRECTION)),--at from_wide=1,\
  $(if $(filter narrow-to-wide,$(MODE_SWITCH_DIRECTION)),,$(error MODE_SWITCH_DIRECTION is narrow-to-wide or wide-to-narrow)))

mode-switch: gds control-cosim
	signoff sim tools/mode_switch.toml mode_switch --corner $(MODE_SWITCH_CORNER) --samples 0 $(mode_switch_at) \
	  --out $(MODE_SWITCH_OUT)
	python3 tools/plots.py mode_switch $(MODE_SWITCH_OUT)/spec/mode_switch/$(MODE_SWITCH_CORNER)* \
	  $(MODE_SWITCH_OUT)/mode_switch_$(MODE_SWITCH_CORNER)_$(MODE_SWITCH_DIRECTION).png --label "$(MODE_SWITCH_OUT)"
