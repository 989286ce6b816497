# ==============================================================================
# Makefile.inc                 Phase-domain model cold start
# ==============================================================================
# ------------------------------------------------------------------------------
# Phase-domain model: one cold start at a corner
# ------------------------------------------------------------------------------
# Runs the block benches of the corner, the fit and the cold start at N. The
# figures and the folder of the run are printed at the end.
.PHONY: model-coldstart

model-coldstart:
	MODEL_N=$(N) signoff sim $(CONFIG) blocks --corner $(CORNER)
