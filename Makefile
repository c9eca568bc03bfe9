# Leabit

CONFIG := signoff/leabit.toml
CORNER ?= typical
RTL := rtl/leabit_ctrl.sv rtl/leabit_cosim.sv
COSIM := build/rtl/leabit_cosim.vvp

.PHONY: all rtl convert wake sleep gain ota bias phasegen subadc ron unit test clean

all: rtl

# Controller for d_cosim
rtl: $(COSIM)

$(COSIM): $(RTL)
	@mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $(RTL)

# Benches at one corner
convert wake sleep gain ota bias phasegen subadc ron: rtl
	signoff sim $(CONFIG) $@ --corner $(CORNER) --samples 0
	@cat build/signoff/leabit.sim.$@/spec/$@/$(CORNER)/post.log 2>/dev/null | grep '^level' || true

# Project tests
unit:
	tclsh tests/all.tcl

# Whole sign-off
test:
	tclsh scripts/test.tcl

clean:
	rm -rf build
