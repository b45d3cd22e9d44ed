# mk/model.mk: the Verilog-A model (model/okadualband.va), its bench's helpers and its records.
# Included by the project's Makefile.
#   make model              compile the model with OpenVAF to build/model/okadualband.osdi
#   make model-linearity    the model's P1dB and IIP3 against frequency across both bands, tt
#                           (docs/records/model_linearity_tt.txt, failures too)
#   make model-fault        the model bench at tt on a scratch copy of the tree with
#                           tests/faults/lna_lp_halved.patch applied, beside a clean run
#                           (docs/records/model_fault_lp_halved.txt, failures too)

OPENVAF   ?= openvaf
MODEL_VA  := model/okadualband.va
MODEL_OSDI := build/model/okadualband.osdi

.PHONY: model model-linearity model-fault
model: $(MODEL_OSDI)

$(MODEL_OSDI): $(MODEL_VA)
	@mkdir -p $(@D)
	$(OPENVAF) $< -o $@

# the model alone (one ngspice run a frequency, one thread); the fitted parameters come from a
# model bench run at tt made by the same script (build/runs/model_linearity_tt/)
model-linearity: setup $(MODEL_OSDI)
	python3 benches/model_records.py linearity docs/records/model_linearity_tt.txt

model-fault: setup $(MODEL_OSDI)
	python3 benches/model_records.py fault docs/records/model_fault_lp_halved.txt
