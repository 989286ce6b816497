# ==============================================================================
# Makefile                     maglock-sampleclock build, benches and tests
# ==============================================================================
CORNER  ?= tt
N       ?= 24
CONFIG  := signoff/maglock.toml
export PDK_ROOT ?= /opt/pdk
export PDK      := ihp-sg13g2

.PHONY: all blocks loop tdc logic model unit signoff test clean

all: unit

# ------------------------------------------------------------------------------
# Benches at one corner
# ------------------------------------------------------------------------------
blocks:
	signoff sim $(CONFIG) blocks --corner $(CORNER)

loop:
	signoff sim $(CONFIG) loop --corner $(CORNER)

tdc:
	signoff sim $(CONFIG) tdc --corner $(CORNER)

logic:
	signoff sim $(CONFIG) logic

# ------------------------------------------------------------------------------
# Behavioural loop
# ------------------------------------------------------------------------------
include model/Makefile.inc

model:
	$(MAKE) --no-print-directory model-coldstart

# ------------------------------------------------------------------------------
# Tests and the whole sign-off run
# ------------------------------------------------------------------------------
unit:
	tclsh tests/run.tcl

signoff:
	signoff run $(CONFIG)

test:
	@status=0; \
	$(MAKE) --no-print-directory unit || status=1; \
	$(MAKE) --no-print-directory signoff || status=1; \
	exit $$status

clean:
	rm -rf build
