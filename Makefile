# ===========================================================================
# Makefile  Build, characterisation and test targets
# ===========================================================================
SHELL      := /bin/bash
PDK_ROOT   ?= /opt/pdk
KIT_LIB    := $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice
BUILD      := build
NGSPICE    := ngspice -b

.PHONY: all build test check signoff varactor-cv ring-law ring-step clean

all: build

-include mk/*.mk

# ---------------------------------------------------------------------------
# Build and test
# ---------------------------------------------------------------------------
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

build: logic-synth logic-cosim

test:
	python3 -m pytest -q -p no:cacheprovider tests

signoff: build
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

check: signoff test

# ---------------------------------------------------------------------------
# Law characterisation
# ---------------------------------------------------------------------------
# corner name, kit section, temperature
LAW_CORNERS := tt:tt:27 ss_cold:ss:0

varactor-cv:
	@mkdir -p $(BUILD)/law
	@for entry in $(LAW_CORNERS); do \
	  IFS=: read name section temp <<< "$$entry"; \
	  sed -e "s#@LIB@#$(KIT_LIB)#" -e "s/@SECTION@/$$section/" -e "s/@TEMP@/$$temp/" \
	      -e "s/@CORNER@/$$name/" benches/varactor_cv/varactor_cv.sp > $(BUILD)/law/varactor_cv_$$name.sp; \
	  $(NGSPICE) $(BUILD)/law/varactor_cv_$$name.sp > $(BUILD)/law/varactor_cv_$$name.log 2>&1 || exit 1; \
	  grep -E '^(corner|columns|row)' $(BUILD)/law/varactor_cv_$$name.log; \
	done

ring-law:
	@mkdir -p $(BUILD)/law
	@sed -e "s#@LIB@#$(KIT_LIB)#" -e "s/@SECTION@/tt/" -e "s/@TEMP@/27/" -e "s#@ROOT@#$(CURDIR)#" \
	     -e "s/@POINTS@/30u 32u/" -e "s/@BOTS@/0.16 0.25/" benches/blocks/ring_law.sp > $(BUILD)/law/ring_law.sp
	@$(NGSPICE) $(BUILD)/law/ring_law.sp > $(BUILD)/law/ring_law.log 2>&1
	@grep -E '^(columns|row)' $(BUILD)/law/ring_law.log

ring-step:
	@mkdir -p $(BUILD)/law
	@sed -e "s#@LIB@#$(KIT_LIB)#" -e "s/@SECTION@/tt/" -e "s/@TEMP@/27/" -e "s#@ROOT@#$(CURDIR)#" \
	     benches/blocks/ring_step.sp > $(BUILD)/law/ring_step.sp
	@$(NGSPICE) $(BUILD)/law/ring_step.sp > $(BUILD)/law/ring_step.log 2>&1
	@grep -E '^(columns|row)' $(BUILD)/law/ring_step.log

clean:
	rm -rf $(BUILD)
