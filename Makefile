# Leabit

CONFIG := signoff/leabit.toml
CORNER ?= typical
RTL := rtl/leabit_ctrl.sv rtl/leabit_cosim.sv
COSIM := build/rtl/leabit_cosim.vvp

.PHONY: all rtl layout extract plots convert wake sleep gain gain_skew ota bias phasegen subadc ron model ramp logic flow unit test clean

all: rtl

# Controller for d_cosim
rtl: $(COSIM)

$(COSIM): $(RTL)
	@mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $(RTL)

# Drawn core
PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT := build/layout/ota.gds build/layout/caparray.gds

layout: $(LAYOUT)

build/layout/%.gds: layout/%.tcl
	@mkdir -p $(dir $@)
	PDK=ihp-sg13g2 magic -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl </dev/null

# Extracted OTA with its fingers merged for the macro benches
extract: build/extracted/ota.merged.spice

build/extracted/ota.merged.spice: build/layout/ota.gds scripts/merge_fingers.tcl
	signoff extract signoff/ota.toml ota
	tclsh scripts/merge_fingers.tcl build/extracted/ota.spice $@

# Layout plots for the documents
plots: $(LAYOUT)
	for cell in ota caparray; do \
	    QT_QPA_PLATFORM=offscreen klayout -zz -rd cell=$$cell -r scripts/plot_layout.py || exit 1; \
	done

# Run one bench at one corner, then list the codes of a burst or wake run
convert wake sleep gain gain_skew ota bias phasegen subadc ron model: rtl
	@status=0; \
	signoff sim $(CONFIG) $@ --corner $(CORNER) --samples 0 || status=$$?; \
	grep -hs '^level' build/signoff/leabit.sim.$@/spec/$@/$(CORNER)/post.log; \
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
RAMP_CELLS := "ota", "caparray", "subadc", "bias", "capswitch", "phasegen", "sg13g2_buf_1", "sg13g2_buf_4"

ramp:
	@mkdir -p $(dir $(RAMP_CONFIG))
	@printf 'include = "$(CONFIG)"\n\n[[bench]]\nname = "ramp"\ncommand = "tclsh model/bench.tcl -ramp"\ncell = [%s]\n' '$(RAMP_CELLS)' > $(RAMP_CONFIG)
	@status=0; \
	signoff sim $(RAMP_CONFIG) ramp --corner $(CORNER) --samples 0 || status=$$?; \
	grep -hs '^[a-z_]* = ' build/signoff/ramp.sim.ramp/spec/ramp/$(CORNER)/command.log | grep -v '_pf\|_db_\|tau\|_ns\|_mv'; \
	echo "ramp: every code in build/signoff/ramp.sim.ramp/spec/ramp/$(CORNER)/linearity.txt"; \
	exit $$status

# Project tests
unit:
	tclsh tests/all.tcl

# Whole sign-off
test:
	tclsh scripts/test.tcl

clean:
	rm -rf build
