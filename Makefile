# ------------------------------------------------------------------------------
# Makefile : build, benches and tests of valley-tick
# ------------------------------------------------------------------------------

PYTHON  ?= python3
CONFIG  := signoff/valley_tick.toml
CORNER  ?= tt_27C_1v80
TOOLS   := ngspice iverilog vvp verilator signoff

.PHONY: setup tools loop vco divider noise test unit signoff sequence plots clean

# ------------------------------------------------------------------------------
# Set-up
# ------------------------------------------------------------------------------

setup: tools
	$(PYTHON) -m pip install --quiet -r requirements.txt

# A missing tool stops the build here, so that no bench can pass without it.
tools:
	@for tool in $(TOOLS); do \
	    command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; \
	done
	@test -n "$(PDK_ROOT)" && test -d "$(PDK_ROOT)/sky130A" || { echo "missing kit: PDK_ROOT/sky130A"; exit 1; }

# ------------------------------------------------------------------------------
# Main job: closed loop on transistors at one corner
# ------------------------------------------------------------------------------

loop: setup
	signoff sim $(CONFIG) loop --corner $(CORNER)

vco divider: setup
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# ------------------------------------------------------------------------------
# Noise sources, outside CI
# ------------------------------------------------------------------------------

# POINTS lists the oscillator operating points as BAND:VCTRL. The bench runs as
# a command bench of a configuration written to build/, since the model bench
# already calls it in CI.
POINTS ?= 11:0.945 1:0.900

noise: tools
	@mkdir -p build
	@printf '%s\n' 'include = "$(CONFIG)"' 'name = "noise"' '' '[[bench]]' \
	    'name    = "noise"' \
	    'command = "python3 benches/noise.py $(foreach point,$(POINTS),--point $(point))"' \
	    'cell    = ["refbuf", "pfdcp", "lpf", "vco", "div23", "bias", "outbuf"]' \
	    'minutes = 20' > build/noise.toml
	signoff sim build/noise.toml noise --corner $(CORNER)

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

test: setup unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

# ------------------------------------------------------------------------------
# Generated inputs
# ------------------------------------------------------------------------------

sequence:
	$(PYTHON) tools/mash_sequence.py

# Datasheet plots from the run folders of the last sign-off run
RUNS := build/signoff/valley_tick/spec

plots: setup
	$(PYTHON) -m pip install --quiet matplotlib
	$(PYTHON) tools/plots.py --out doc/plots \
	    --vco $(RUNS)/vco/ff_n40C_1v89 $(RUNS)/vco/tt_27C_1v80 $(RUNS)/vco/ss_125C_1v71 \
	    --loop $(RUNS)/loop/tt_27C_1v80

clean:
	rm -rf build
