# ==============================================================================
# Makefile.inc                 Oscillator model, co-simulated logic, model loop
# ==============================================================================
RTL_SOURCES := rtl/maglock_pkg.sv rtl/maglock_pi.sv rtl/maglock_regs.sv rtl/maglock_logic.sv
MODEL_RUN   := build/model_loop

.PHONY: model-build model-loop

model-build: build/maglock_ring.osdi build/maglock_cosim.vvp

build/maglock_ring.osdi: model/ring.va
	mkdir -p build
	openvaf model/ring.va -o $@

build/maglock_cosim.vvp: $(RTL_SOURCES) model/maglock_cosim.sv
	mkdir -p build
	iverilog -g2012 -s maglock_cosim -o $@ $(RTL_SOURCES) model/maglock_cosim.sv

# ------------------------------------------------------------------------------
# Model loop from the typical presets
# ------------------------------------------------------------------------------
model-loop: model-build
	rm -rf $(MODEL_RUN)
	mkdir -p $(MODEL_RUN)
	printf 'set num_threads=1\n' > $(MODEL_RUN)/.spiceinit
	cp model/preset_n24.hex $(MODEL_RUN)/preset.hex
	cp model/ring_params.spice $(MODEL_RUN)/ring_params.spice
	ln -s .. $(MODEL_RUN)/build
	ln -s ../../scripts $(MODEL_RUN)/scripts
	cd $(MODEL_RUN) && ngspice -b ../../model/loop.sp

# ------------------------------------------------------------------------------
# Phase-domain model: one cold start at a corner
# ------------------------------------------------------------------------------
# Runs the block benches of the corner, the fit and the cold start at N. The
# figures and the folder of the run are printed at the end.
.PHONY: model-coldstart

model-coldstart:
	MODEL_N=$(N) signoff sim $(CONFIG) blocks --corner $(CORNER)
