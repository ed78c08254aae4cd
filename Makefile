# ------------------------------------------------------------------------------
# Makefile : build, benches and tests of valley-tick
# ------------------------------------------------------------------------------

PYTHON  ?= python3
CONFIG  := signoff/valley_tick.toml
CORNER  ?= tt_27C_1v80
TOOLS   := ngspice iverilog vvp verilator yosys openroad magic netgen klayout signoff

.PHONY: setup tools loop vco divider divider-loop-clocks pfdcp early noise test unit signoff sequence plots datasheet clean model model-check params gds layout-plot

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
	@test -n "$(FLOW_HOME)" && test -f "$(FLOW_HOME)/Makefile" || { echo "missing stock flow: FLOW_HOME"; exit 1; }

# ------------------------------------------------------------------------------
# Main job: closed loop on transistors at one corner
# ------------------------------------------------------------------------------

.PHONY: loop790

loop: setup gds
	signoff sim $(CONFIG) loop --corner $(CORNER)

# the second ratio, N = 15.8 (790 MHz), with words crossing 15/16
loop790: setup gds
	signoff sim signoff/loop790.toml loop790 --corner $(CORNER)

vco divider pfdcp early: setup gds
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# ------------------------------------------------------------------------------
# Noise sources, outside CI
# ------------------------------------------------------------------------------

# POINTS lists the oscillator operating points as BAND:VCTRL. The bench runs as
# a command bench of a configuration written to build/, since the model bench
# already calls it in CI.
POINTS ?= 13:0.900 3:0.870

noise: tools gds
	@mkdir -p build
	@printf '%s\n' 'include = "$(CONFIG)"' 'name = "noise"' '' '[[bench]]' \
	    'name    = "noise"' \
	    'command = "python3 benches/noise.py --twin $(foreach point,$(POINTS),--point $(point))"' \
	    'cell    = ["refbuf", "pfdcp", "lpf", "vco", "div23", "bias", "outbuf"]' \
	    'minutes = 90' > build/noise.toml
	signoff sim build/noise.toml noise --corner $(CORNER)

# ------------------------------------------------------------------------------
# Divider at the loop's own clocks, outside CI
# ------------------------------------------------------------------------------

# The divider bench with its runs over moduli 5 to 20 at 400 and 800 MHz, for
# the high time at the loop's clock. AT takes signoff's --at, for example
# AT="--at vdd=1.71 --at temp=125" with CORNER=ff_n40C_1v89.
AT ?=

divider-loop-clocks: tools gds
	@mkdir -p build
	@printf '%s\n' 'include = "$(CONFIG)"' 'name = "divider_loop_clocks"' '' '[[bench]]' \
	    'name    = "divider_loop_clocks"' \
	    'command = "python3 benches/divider.py --loop-clocks"' \
	    'cell    = ["div23", "vco"]' \
	    'minutes = 300' > build/divider_loop_clocks.toml
	signoff sim build/divider_loop_clocks.toml divider_loop_clocks --corner $(CORNER) $(AT)

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

test: setup unit signoff

unit: model model-check
	$(PYTHON) -m pytest -q tests

# The three configurations run side by side, so that the 790 MHz loop and the
# drawn block start at once. A configuration starts its runs in the order of
# its rows, which puts the long loop runs behind sixty short mismatch samples,
# so the main run keeps SIGNOFF_JOBS runs going on the machine's cores; every
# ngspice run is one thread, and memory allows about 24 runs at once. The
# 790 MHz configuration holds one run, and the drawn block's takes two at a
# time, so that neither crowds the main run's. The side runs' output is kept
# in logs and printed after the main run, and every verdict counts.
SIGNOFF_JOBS ?= 24

signoff: gds
	@mkdir -p build
	status=0; \
	signoff run signoff/pfdcp.toml -j 2 > build/signoff_pfdcp.log 2>&1 & pfdcp=$$!; \
	signoff run signoff/loop790.toml -j 1 > build/signoff_loop790.log 2>&1 & loop790=$$!; \
	signoff run signoff/valley_tick.toml -j $(SIGNOFF_JOBS) || status=1; \
	wait $$pfdcp || status=1; \
	wait $$loop790 || status=1; \
	echo "---- signoff run signoff/loop790.toml ----"; \
	cat build/signoff_loop790.log; \
	echo "---- signoff run signoff/pfdcp.toml ----"; \
	cat build/signoff_pfdcp.log; \
	exit $$status

# ------------------------------------------------------------------------------
# Generated inputs
# ------------------------------------------------------------------------------

sequence:
	$(PYTHON) tools/mash_sequence.py

# Datasheet plots and table from the run folders of a sign-off run (RUNS),
# which RUN names in words, for example RUNS=build/sim_x/spec RUN="signoff sim
# at 1234abc"
RUNS       ?= build/signoff/valley_tick/spec
RUN        ?=
SPUR_RUN   ?= $(RUNS)/model/tt_27C_1v80
SPUR_LABEL ?= model bench, tt_27C_1v80, $(RUN)

plots: setup
	$(PYTHON) -m pip install --quiet matplotlib
	$(PYTHON) tools/plots.py --out doc/plots \
	    --vco $(RUNS)/vco/ff_n40C_1v89 $(RUNS)/vco/tt_27C_1v80 $(RUNS)/vco/ss_125C_1v71 \
	    --loop $(RUNS)/loop/tt_27C_1v80 --run "$(RUN)"
	$(PYTHON) tools/plot_spur.py $(SPUR_RUN)/spur_spectrum.csv --run "$(SPUR_LABEL)" \
	    --out doc/plots/spur.png

datasheet:
	@test -n "$(RUN)" || { echo "RUN must name the run"; exit 1; }
	$(PYTHON) tools/datasheet.py --spec $(RUNS) --run "$(RUN)"

# ------------------------------------------------------------------------------
# Loop model: C++ around the Verilated logic
# ------------------------------------------------------------------------------
# The build has no -march=native, so its results do not depend on the host.

MODEL_DIR   := build/model
CXX         ?= g++
CXXFLAGS    := -std=c++17 -O2 -Wall -Wextra -Imodel
MODEL_SRC   := json params filter vco pfdcp divider loop scenario
MODEL_OBJ   := $(MODEL_SRC:%=$(MODEL_DIR)/obj/%.o)
MODEL_HDR   := $(wildcard model/*.hpp)
VL_ROOT     := $(shell verilator --getenv VERILATOR_ROOT 2>/dev/null)
VL_DIR      := $(MODEL_DIR)/vt_ctrl
VL_LIBS     := $(VL_DIR)/Vvt_ctrl__ALL.a $(VL_DIR)/libverilated.a
VL_FLAGS    := -isystem $(VL_DIR) -isystem $(VL_ROOT)/include -isystem $(VL_ROOT)/include/vltstd
RTL_FILES   := $(wildcard rtl/*.sv)

ifneq ($(wildcard rtl/vt_ctrl.sv),)
LOGIC_OBJ   := $(MODEL_DIR)/obj/vt_ctrl.o
LOGIC_LIBS  := $(VL_LIBS) -lpthread -latomic
else
LOGIC_OBJ   := $(MODEL_DIR)/obj/vt_ctrl_absent.o
LOGIC_LIBS  :=
endif

model: $(MODEL_DIR)/model $(MODEL_DIR)/libvtmodel.a

$(MODEL_DIR)/obj/%.o: model/%.cpp $(MODEL_HDR)
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -c $< -o $@

$(MODEL_DIR)/obj/vt_ctrl.o: model/vt_ctrl.cpp $(MODEL_HDR) $(VL_LIBS)
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) $(VL_FLAGS) -c $< -o $@

$(VL_LIBS) &: $(RTL_FILES)
	@mkdir -p $(VL_DIR)
	verilator --cc rtl/vt_ctrl.sv -y rtl --top-module vt_ctrl -Wno-fatal --Mdir $(VL_DIR)
	$(MAKE) -C $(VL_DIR) -f Vvt_ctrl.mk OPT_FAST=-O2 OPT_SLOW=-O1 OPT_GLOBAL=-O2 \
	    Vvt_ctrl__ALL.a libverilated.a

$(MODEL_DIR)/libvtmodel.a: $(MODEL_OBJ) $(LOGIC_OBJ)
	rm -f $@
	ar rcs $@ $^

$(MODEL_DIR)/model: $(MODEL_DIR)/obj/main.o $(MODEL_DIR)/libvtmodel.a
	$(CXX) $(CXXFLAGS) $^ $(LOGIC_LIBS) -o $@

# Filter step and oscillator crossing against closed-form answers, and the
# modulator copy against the Verilated rtl/mash111.sv
MASH_DIR := $(MODEL_DIR)/mash111

$(MASH_DIR)/Vmash111__ALL.a: rtl/mash111.sv
	@mkdir -p $(MASH_DIR)
	verilator --cc rtl/mash111.sv --top-module mash111 --Mdir $(MASH_DIR)
	$(MAKE) -C $(MASH_DIR) -f Vmash111.mk OPT_FAST=-O2 OPT_SLOW=-O1 OPT_GLOBAL=-O2 \
	    Vmash111__ALL.a libverilated.a

$(MODEL_DIR)/test_model: model/test_model.cpp $(MODEL_OBJ) $(MODEL_DIR)/obj/vt_ctrl_absent.o $(MASH_DIR)/Vmash111__ALL.a
	$(CXX) $(CXXFLAGS) -I$(MASH_DIR) -w -I$(VL_ROOT)/include -I$(VL_ROOT)/include/vltstd \
	    model/test_model.cpp $(MODEL_OBJ) $(MODEL_DIR)/obj/vt_ctrl_absent.o \
	    $(MASH_DIR)/Vmash111__ALL.a $(MASH_DIR)/libverilated.a -lpthread -latomic -o $@

model-check: $(MODEL_DIR)/test_model
	$(MODEL_DIR)/test_model

# Typical-corner parameters for the logic bench, from the model bench's own
# block measurements
PARAMS := model/params/tt_27C_1v80.json

params: model gds
	@mkdir -p $(dir $(PARAMS))
	rm -f $(PARAMS)
	-MODEL_PARAMS_OUT=$(CURDIR)/$(PARAMS) signoff sim $(CONFIG) model --corner tt_27C_1v80
	test -s $(PARAMS)

clean:
	rm -rf build

# ------------------------------------------------------------------------------
# Logic: lint, synthesis read, reset test and logic bench
# ------------------------------------------------------------------------------

LOGIC_DIR   := build/logic
LOGIC_RTL   := rtl/vt_ctrl.sv rtl/vt_seq.sv rtl/vt_lock.sv rtl/vt_ramp.sv rtl/vt_regs.sv \
               rtl/vt_sync.sv rtl/vt_reset_sync.sv rtl/mash111.sv

.PHONY: logic-lint logic-synth logic-bench

logic-lint:
	verilator --lint-only -Wall $(LOGIC_RTL) --top-module vt_ctrl

logic-synth:
	@mkdir -p $(LOGIC_DIR)
	TMPDIR=/tmp yosys -q -l $(LOGIC_DIR)/yosys.log \
	    -p "read_slang $(LOGIC_RTL) --top vt_ctrl; synth -top vt_ctrl; stat"

$(MODEL_DIR)/logic_bench: model/logic_bench.cpp $(MODEL_DIR)/libvtmodel.a
	$(CXX) $(CXXFLAGS) $< $(MODEL_DIR)/libvtmodel.a $(LOGIC_LIBS) -o $@

# The bench builds the model and its cases under build/logic, apart from the
# model bench's own build.
logic-bench:
	$(PYTHON) benches/logic.py

# The flow bench runs flow/run.sh into build/flow, then times the routed design.
.PHONY: flow

flow:
	$(PYTHON) benches/flow.py

# ------------------------------------------------------------------------------
# Drawn detector and pump
# ------------------------------------------------------------------------------

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

# The build takes seconds and always runs, so that a patched script is never
# hidden by a newer GDS.
gds:
	@mkdir -p build/gds
	@rm -f build/gds/pfdcp.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/pfdcp.tcl > build/gds/pfdcp.log 2>&1 \
	    || { tail -20 build/gds/pfdcp.log; exit 1; }
	@! grep "^Error" build/gds/pfdcp.log || { rm -f build/gds/pfdcp.gds; exit 1; }
	test -s build/gds/pfdcp.gds

# The caption names the script's last commit, so commit layout/pfdcp.tcl first.
LAYOUT_REV = $(shell git log -1 --format=%h -- layout/pfdcp.tcl)

layout-plot: gds
	klayout -zz -r tools/plot_layout.py -rd gds=build/gds/pfdcp.gds -rd png=doc/plots/pfdcp_layout.png \
	    -rd caption="pfdcp drawn layout, build/gds/pfdcp.gds from layout/pfdcp.tcl at $(LAYOUT_REV) (make layout-plot)"
