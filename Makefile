# okadualband: build, benches, sweeps and tests.
#
#   make demo                      the main job: the whole chain at typical (calibration, then
#                                  24 and 60 GHz tones), printing the gains and the calibrated code
#   make test                      the tests: signoff run on every configuration (the drawn cells, the
#                                  whole, the crossings), the project's own tests, the pending list
#   make bench B=sparam C=slow_hot one bench at one corner, no mismatch samples (signoff sim; not a sign-off);
#                                  C=cross_slow_hot or cross_fast_cold runs sparam or noise at a crossing
#                                  of passives against transistors (signoff/crossings.toml)
#   make iref-sweep                DR-4, DR-13: IREF across one LSB at tt and fast_cold (recorded, failures too)
#   make cal-mismatch              cal over 16 fixed seeds at slow_hot and fast_cold (recorded, failures too)
#   make dr1-corners               DR-1 ratio over 16 seeds at tt, slow_hot, fast_cold (recorded)
#   make en-ramp                   EN high while the supplies ramp, tt, slow_hot, fast_cold (recorded)
#   make model                     the Verilog-A model, compiled by OpenVAF (build/model)
#   make model-linearity           the model's P1dB and IIP3 against frequency, both bands (recorded)
#   make model-fault               the model with the Lp-halved fault beside the clean one (recorded)
#   make model-cal-iref            the loop on the model over IREF -20..+20 % (recorded)
#   make model-cal-mismatch        the loop on the model over 200 mismatch draws (recorded)
#   make flow                      the SAR through the stock OpenROAD flow (sg13g2_stdcell)
#   make gate-cal                  the routed netlist in place of the RTL in one cal run at tt (recorded)
#   make gate-rtl-test             the RTL's own Icarus bench on the routed netlist
#   make plots                     the datasheet's curves (docs/plots, docs/plots/README.md)
#   python3 docs/datasheet.py      docs/datasheet.md from the whole signoff run (after make test)
#
# Set-up is part of every target: a Python venv with the pinned packages, the logic's
# Icarus image for d_cosim, the drawn cells' GDS (mk/layout.mk) and the model's OSDI
# (mk/model.mk). Tools used as installed: signoff, ngspice, iverilog, KLayout, OpenVAF, yosys,
# OpenROAD with OpenROAD-flow-scripts, the kit.

SHELL   := /bin/bash
CONFIG  := signoff/okadualband.toml
CROSS   := signoff/crossings.toml
DRAWN   := esd_half stage1 stage2
VENV    := build/venv
BENCHES := esdcap sparam noise p1db cal chain model logic flow
CORNERS := tt slow_hot slow_cold fast_hot fast_cold
XCORNERS := cross_slow_hot cross_fast_cold
XBENCHES := sparam noise
B ?= chain
C ?= tt
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: setup demo bench check-names test test-own pending clean

setup: $(VENV)/.installed rtl layout model

$(VENV)/.installed: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

rtl: build/rtl/sar_cal.vvp

include mk/*.mk

demo: setup
	signoff sim $(CONFIG) chain --corner tt

bench: check-names setup
	signoff sim $(if $(filter $(C),$(XCORNERS)),$(CROSS),$(CONFIG)) $(B) --corner $(C) --samples 0

check-names:
	@case " $(BENCHES) " in *" $(B) "*) ;; *) echo "make: unknown bench '$(B)'; the benches are: $(BENCHES)" >&2; exit 2;; esac
	@case " $(CORNERS) $(XCORNERS) " in *" $(C) "*) ;; *) echo "make: unknown corner '$(C)'; the corners are: $(CORNERS) $(XCORNERS)" >&2; exit 2;; esac
	@case " $(XCORNERS) " in *" $(C) "*) case " $(XBENCHES) " in *" $(B) "*) ;; *) echo "make: bench '$(B)' is not run at the crossing '$(C)'; there: $(XBENCHES)" >&2; exit 2;; esac;; esac

# every configuration in signoff/: the drawn cells first (drc, lvs, pex, their rows), then the whole,
# then the RF rows at the crossings of passives against transistors
test: setup
	@status=0; \
	for c in $(DRAWN); do signoff run signoff/$$c.toml || status=1; done; \
	signoff run $(CONFIG) || status=1; \
	signoff run $(CROSS) || status=1; \
	python3 -m pytest -q -rA tests || status=1; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

test-own: setup
	python3 -m pytest -q tests

pending:
	@echo "== signoff/pending: what is not met or not built yet =="
	@cat signoff/pending

clean:
	rm -rf build
