# ==============================================================================
# Makefile            Rhoquad build, tests and sign-off
# ==============================================================================
PYTHON  ?= python3
CORNER  ?= tt
# Bench runs side by side under signoff, one a core. The spec check is bound
# by its CPU, and each run beyond the cores adds CPU to every run: a list
# schedule of the CI run's bench costs put -j 10 about 3 minutes and 65
# CPU-minutes above -j 8 with the duty, quadrature and model-fault runs in.
JOBS    ?= $(shell nproc)
BUILD   := build

CTRL_RTL := rtl/pd_capture.sv rtl/pi_filter.sv rtl/sigma_delta.sv \
            rtl/fine_decoder.sv rtl/ctrl_regs.sv rtl/edge_count.sv \
            rtl/band_search.sv rtl/divider_restart.sv rtl/lock_detect.sv \
            rtl/qec_trim.sv rtl/sequencer.sv rtl/rhoquad_ctrl.sv
RTL      := $(CTRL_RTL) rtl/loop_core.sv

.PHONY: all check build lint synth reset test signoff logic loop loop-substitute model lock-spread tuning coverage fine dco dividers detector duty quadrature quadrature-later quadrature-settling jitter powerup cost wire-study timing power crossings flow clean

all: build

# ------------------------------------------------------------------------------
# Full check (the CI command)
# ------------------------------------------------------------------------------
check: build test signoff

# ------------------------------------------------------------------------------
# Build from source
# ------------------------------------------------------------------------------
build: lint synth reset $(BUILD)/cosim/ctrl_cosim.vvp

lint:
	verilator --lint-only -Wall --top-module loop_core $(RTL)
	verilator --lint-only -Wall --top-module rhoquad_ctrl $(CTRL_RTL)

synth:
	mkdir -p $(BUILD)
	yosys -q -p "read_slang $(RTL); synth -top loop_core; tee -q -o $(BUILD)/synth.log stat"
	@grep -Eq "^ +[0-9]+ +cells$$" $(BUILD)/synth.log || (echo "synthesis left no cells"; exit 1)
	yosys -q -p "read_slang $(CTRL_RTL); synth -top rhoquad_ctrl; check -assert; tee -q -o $(BUILD)/synth_ctrl.log stat"
	@grep -Eq "^ +[0-9]+ +cells$$" $(BUILD)/synth_ctrl.log || (echo "synthesis left no cells"; exit 1)
	@! grep -q "LATCH" $(BUILD)/synth_ctrl.log || (echo "synthesis inferred a latch"; exit 1)

reset:
	mkdir -p $(BUILD)/reset
	iverilog -g2012 -s reset_tb -o $(BUILD)/reset/reset_tb.vvp $(CTRL_RTL) tb/reset_tb.sv
	vvp -n $(BUILD)/reset/reset_tb.vvp

$(BUILD)/cosim/ctrl_cosim.vvp: $(CTRL_RTL) benches/loop/ctrl_cosim.sv
	mkdir -p $(BUILD)/cosim
	iverilog -g2012 -s ctrl_cosim -o $@ $(CTRL_RTL) benches/loop/ctrl_cosim.sv

# ------------------------------------------------------------------------------
# Tests of measurement code and logic
# ------------------------------------------------------------------------------
test:
	$(PYTHON) -m pytest -q tests

# ------------------------------------------------------------------------------
# Sign-off
# ------------------------------------------------------------------------------
signoff:
	signoff run -j $(JOBS) signoff/rhoquad.toml
	@echo "open items (signoff/pending):"
	@cat signoff/pending

# ------------------------------------------------------------------------------
# Logic bench on the RTL and the block models, with the reset test
# ------------------------------------------------------------------------------
logic:
	$(PYTHON) benches/logic/logic.py --dir $(BUILD)/logic

# ------------------------------------------------------------------------------
# Closed loop at one corner, with plot and table
# ------------------------------------------------------------------------------
loop:
	$(PYTHON) benches/loop/loop.py --corner $(CORNER) --dir $(BUILD)/loop/$(CORNER) \
	    --plot doc/plots/lock_$(CORNER).png

# Two-run substitute of the closed loop at one corner (outside CI)
loop-substitute:
	$(PYTHON) benches/loop/loop.py --corner $(CORNER) --dir $(BUILD)/loop_substitute/$(CORNER) \
	    --substitute --plot $(BUILD)/loop_substitute/$(CORNER)/lock.png

# ------------------------------------------------------------------------------
# Block runs, fitted model and model figures at one corner
# ------------------------------------------------------------------------------
model:
	$(PYTHON) benches/model/model.py --corner $(CORNER) --dir $(BUILD)/model/$(CORNER)

# Cold starts, relocks, noise runs and long locked runs of the model on noise
# seeds that the model bench never uses, from the model bench's run at the
# corner (outside CI). SPREAD_FLAGS passes more, for example --held-only
# --noise-db 3.
SPREAD_FLAGS ?=

lock-spread:
	$(PYTHON) benches/model/spread.py --corner $(CORNER) --run $(BUILD)/model/$(CORNER) \
	    --dir $(BUILD)/lock_spread/$(CORNER) --jobs $(JOBS) $(SPREAD_FLAGS)

# ------------------------------------------------------------------------------
# Tuning range and DCO sensitivities at one corner
# ------------------------------------------------------------------------------
tuning:
	$(PYTHON) benches/tuning/tuning.py --corner $(CORNER) --dir $(BUILD)/tuning/$(CORNER) --plot

# Tuning bench without its plot, ten mismatch seeds included
coverage:
	$(PYTHON) benches/tuning/tuning.py --corner $(CORNER) --dir $(BUILD)/coverage/$(CORNER)

dco:
	$(PYTHON) benches/dco/dco.py --corner $(CORNER) --dir $(BUILD)/dco/$(CORNER)

# ------------------------------------------------------------------------------
# Fine bank at one corner, with plot
# ------------------------------------------------------------------------------
fine:
	$(PYTHON) benches/fine/fine.py --corner $(CORNER) --dir $(BUILD)/fine/$(CORNER) \
	    --plot doc/plots/fine_$(CORNER).png

# ------------------------------------------------------------------------------
# Clock quality over ten mismatch seeds at one corner
# ------------------------------------------------------------------------------
duty:
	$(PYTHON) benches/duty/duty.py --corner $(CORNER) --dir $(BUILD)/duty/$(CORNER)

quadrature:
	$(PYTHON) benches/quadrature/quadrature.py --corner $(CORNER) --dir $(BUILD)/quadrature/$(CORNER)

# The same search started 40 ps later, compared with the last run of the
# target above at the corner (outside CI)
quadrature-later:
	$(PYTHON) benches/quadrature/quadrature.py --corner $(CORNER) \
	    --dir $(BUILD)/quadrature_later/$(CORNER) --later \
	    --compare $(BUILD)/quadrature/$(CORNER)/result.json

# Code 16 reached from codes 8 and 24 on three seeds (outside CI)
quadrature-settling:
	$(PYTHON) benches/quadrature/quadrature.py --corner $(CORNER) \
	    --dir $(BUILD)/quadrature_settling/$(CORNER) --approach --seeds 1 2 3

# ------------------------------------------------------------------------------
# Divider and counter benches at one corner
# ------------------------------------------------------------------------------
dividers:
	$(PYTHON) benches/sim.py benches/div2.sp --corner $(CORNER) --dir $(BUILD)/dividers/$(CORNER)/div2
	$(PYTHON) benches/sim.py benches/div678.sp --corner $(CORNER) --dir $(BUILD)/dividers/$(CORNER)/div678
	$(PYTHON) benches/sim.py benches/edge_counter.sp --corner $(CORNER) --dir $(BUILD)/dividers/$(CORNER)/edge_counter
	$(PYTHON) benches/dividers/recovery.py --corner $(CORNER) --dir $(BUILD)/dividers/$(CORNER)/recovery
	$(PYTHON) benches/dividers/restart.py --corner $(CORNER) --dir $(BUILD)/dividers/$(CORNER)/restart

# ------------------------------------------------------------------------------
# Detector zero in the loop's context at one corner (outside CI)
# ------------------------------------------------------------------------------
detector:
	$(PYTHON) benches/detector/detector.py --corner $(CORNER) --dir $(BUILD)/detector/$(CORNER)

# ------------------------------------------------------------------------------
# Random-jitter estimate at 3.0, 3.5 and 4.0 GHz at one corner (outside CI),
# through the model bench's loop response where that bench has run
# ------------------------------------------------------------------------------
LOOP_RESPONSE = $(BUILD)/model/$(CORNER)/model

jitter:
	$(PYTHON) model/jitter_budget.py --corner $(CORNER) --dir $(BUILD)/jitter/$(CORNER) \
	    --ratios 12 14 16 --plot \
	    $(if $(wildcard $(LOOP_RESPONSE)/transfer_x14.csv),--transfers $(LOOP_RESPONSE))

# ------------------------------------------------------------------------------
# Ring bias from power-up to settle release at one corner (outside CI)
# ------------------------------------------------------------------------------
powerup:
	$(PYTHON) benches/powerup/powerup.py --corner $(CORNER) --dir $(BUILD)/powerup/$(CORNER)

# ------------------------------------------------------------------------------
# Device-step cost of BSIM-CMG in ngspice
# ------------------------------------------------------------------------------
cost:
	$(PYTHON) benches/sim.py benches/cost_ring.sp --dir $(BUILD)/cost

# ------------------------------------------------------------------------------
# Every bench at the five corners with every wire load doubled (outside CI),
# tabulated against the last whole sign-off run of the same tree
# ------------------------------------------------------------------------------
WIRE_BASE    ?= $(BUILD)/signoff/rhoquad
WIRE_BENCHES := loop quadrature tuning model duty fine

wire-study:
	signoff sim signoff/rhoquad.toml $(WIRE_BENCHES) --corner tt,ss,ff,ss_cold,ff_hot \
	    --at wire=2 -j $(JOBS) --out $(BUILD)/wire2
	$(PYTHON) benches/wire/wire.py --base $(WIRE_BASE) --study $(BUILD)/wire2 \
	    --rst $(BUILD)/wire2/wire_load.rst

# ------------------------------------------------------------------------------
# Cold start and x14 to x16 switch of the model at tt, with event table and
# the two timing plots (outside CI)
# ------------------------------------------------------------------------------
timing:
	$(PYTHON) benches/timing/timing.py --corner tt --start 14 --switch 16 --dir $(BUILD)/timing \
	    --startup-plot doc/plots/startup_timing.png --switch-plot doc/plots/ratio_switch.png

# ------------------------------------------------------------------------------
# Analog power by block at the 4.0 GHz codes at one corner (outside CI)
# ------------------------------------------------------------------------------
power:
	$(PYTHON) benches/power/power.py --corner $(CORNER) --dir $(BUILD)/power/$(CORNER)

# ------------------------------------------------------------------------------
# Shortest bench of each block at the corner crossings (outside CI)
# ------------------------------------------------------------------------------
CROSSING_JOBS ?= 3

crossings:
	$(PYTHON) benches/crossings/crossings.py -j $(CROSSING_JOBS) --dir $(BUILD)/crossings

# ------------------------------------------------------------------------------
# Logic through the OpenROAD flow, timed at the slow and fast Liberty corners
# ------------------------------------------------------------------------------
flow:
	$(PYTHON) flow/flow.py --dir $(BUILD)/flow --plot doc/plots/logic_layout.png

clean:
	rm -rf $(BUILD)
