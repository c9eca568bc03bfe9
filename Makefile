# Leabit

CONFIG := signoff/leabit.toml
CORNER ?= typical
RTL := rtl/leabit_ctrl.sv rtl/leabit_cosim.sv
COSIM := build/rtl/leabit_cosim.vvp

.PHONY: all rtl layout extract plots layout_plots circuit_plots model_plots seeds convert wake sleep gain gain_skew gain_cases ota ota_step bias phasegen subadc ron model ramp logic flow unit test clean

all: rtl

# Controller for d_cosim
rtl: $(COSIM)

$(COSIM): $(RTL)
	@mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $(RTL)

# Drawn core
PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CELLS := ota caparray capswitch subadc phasegen bias
LAYOUT := $(CELLS:%=build/layout/%.gds)
MERGED := $(filter-out build/extracted/caparray.merged.spice,$(CELLS:%=build/extracted/%.merged.spice))

layout: $(LAYOUT)

build/layout/%.gds: layout/%.tcl
	@mkdir -p $(dir $@)
	PDK=ihp-sg13g2 magic -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl </dev/null

# The phase generator's layout reads its schematic, and three layouts add
# EXTBlock with layout/extblock.tcl
build/layout/phasegen.gds: cells/phasegen.sp
build/layout/subadc.gds build/layout/phasegen.gds build/layout/bias.gds: layout/extblock.tcl

# Extracted leaves with their fingers merged for the macro benches
# Each drawn leaf is extracted by its own configuration.
extract: $(MERGED)

build/extracted/%.merged.spice: build/layout/%.gds scripts/merge_fingers.tcl
	signoff extract signoff/$*.toml $*
	tclsh scripts/merge_fingers.tcl build/extracted/$*.spice $@

# Plots for the datasheet
# Each plot names the commit of its run, with -dirty for uncommitted changes.
RUN := commit $(shell git describe --always --dirty)
PLOTS := build/plots
OTA_AC := $(PLOTS)/ota_ac/spec/plot_ota_ac
GAIN_RUNS := $(PLOTS)/gain/spec
MODEL_SPECTRUM ?= build/signoff/leabit.sim.model/spec/model/$(CORNER)/spectrum.txt
MODEL_LINEARITY ?= build/signoff/ramp.sim.ramp/spec/ramp/$(CORNER)/linearity.txt
MODEL_NAME ?= make model ramp at $(CORNER), $(RUN)

plots: layout_plots circuit_plots model_plots

layout_plots: $(LAYOUT)
	for cell in $(CELLS); do \
	    QT_QPA_PLATFORM=offscreen klayout -zz -rd cell=$$cell -r scripts/plot_layout.py || exit 1; \
	done

circuit_plots: rtl build/extracted/ota.merged.spice
	signoff sim scripts/plots.toml plot_ota_ac --corner typical,slow_cold,fast_hot --out $(PLOTS)/ota_ac
	tclsh scripts/plot_curves.tcl -run "signoff sim of plot_ota_ac, $(RUN)" \
	    ota-ac doc/ota-gain-phase.png typical=$(OTA_AC)/typical/ota_ac.txt \
	    slow_cold=$(OTA_AC)/slow_cold/ota_ac.txt fast_hot=$(OTA_AC)/fast_hot/ota_ac.txt
	signoff sim scripts/plots.toml plot_gain plot_gain_skew --corner typical --out $(PLOTS)/gain
	tclsh scripts/plot_curves.tcl -run "signoff sim of plot_gain and plot_gain_skew, $(RUN)" \
	    gain-skew doc/gain-skew.png $(GAIN_RUNS)/plot_gain/typical/run.log $(GAIN_RUNS)/plot_gain_skew/typical/run.log

# Model curves from the runs of make model and make ramp
# Name the run in MODEL_NAME when the files come from elsewhere.
model_plots:
	tclsh scripts/plot_curves.tcl -run "$(MODEL_NAME)" \
	    spectrum doc/model-spectrum.png $(MODEL_SPECTRUM)
	tclsh scripts/plot_curves.tcl -run "$(MODEL_NAME)" \
	    linearity doc/model-linearity.png $(MODEL_LINEARITY)

# Run one bench at one corner, then list the codes of a burst or wake run
convert wake sleep gain gain_skew gain_cases ota ota_step bias phasegen subadc ron model: rtl $(LAYOUT) $(MERGED)
	@status=0; \
	signoff sim $(CONFIG) $@ --corner $(CORNER) --samples 0 || status=$$?; \
	grep -hs -e '^level' -e '^agree ' build/signoff/leabit.sim.$@/spec/$@/$(CORNER)/post.log \
	    build/signoff/leabit.sim.$@/spec/$@/$(CORNER)/command.log; \
	exit $$status

# Logic bench around the model and reset test, in Icarus
logic:
	tclsh scripts/logic.tcl

# Controller through the ORFS flow, timed at the slow and fast corners
flow:
	tclsh flow/run.tcl

# Model ramp at one corner, every code's DNL and INL
# The ramp bench lives in a configuration under build/, so that CI never runs
# it. It takes the corner's block parameters as the model bench does and
# leaves linearity.txt in its run folder.
RAMP_CONFIG := build/ramp/ramp.toml
RAMP_CELLS := "ota", "caparray", "subadc", "bias", "capswitch", "phasegen", "sg13g2_buf_1", "sg13g2_buf_4", "sg13g2_inv_4"

ramp:
	@mkdir -p $(dir $(RAMP_CONFIG))
	@printf 'include = "$(CONFIG)"\n\n[[bench]]\nname = "ramp"\ncommand = "tclsh model/bench.tcl -ramp"\ncell = [%s]\n' '$(RAMP_CELLS)' > $(RAMP_CONFIG)
	@status=0; \
	signoff sim $(RAMP_CONFIG) ramp --corner $(CORNER) --samples 0 || status=$$?; \
	grep -hs '^[a-z_]* = ' build/signoff/ramp.sim.ramp/spec/ramp/$(CORNER)/command.log | grep -v '_pf\|_db_\|tau\|_ns\|_mv'; \
	echo "ramp: every code in build/signoff/ramp.sim.ramp/spec/ramp/$(CORNER)/linearity.txt"; \
	exit $$status

# Burst on five mismatch seeds at typical
# signoff numbers the samples 1 to 5 and seeds each with its number, and runs the
# nominal corner as well. Each run takes about half an hour of one core.
SEEDS := 5

seeds: rtl $(LAYOUT) $(MERGED)
	@mkdir -p build
	@status=0; \
	/usr/bin/time -f "seeds: %U s user, %S s system, %e s wall" -o build/seeds.time \
	    signoff sim $(CONFIG) convert --corner typical --samples $(SEEDS) --out build/seeds || status=$$?; \
	for run in build/seeds/spec/convert/typical*; do \
	    echo "$$(basename $$run):"; \
	    grep -hs -e '^level' -e '^err_lsb' -e '^p_mw' -e '^agree' -e '^convert: ' $$run/command.log; \
	    grep -hs -e '^Total analysis time' $$run/burst.log; \
	done; \
	cat build/seeds.time; \
	exit $$status

# Project tests
unit:
	tclsh tests/all.tcl

# Whole sign-off
test:
	tclsh scripts/test.tcl

clean:
	rm -rf build
