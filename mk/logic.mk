# mk/logic.mk: records of the calibration loop on the model, too long for CI (results written
# to docs/records, failures too). Included by the project's Makefile.
#   make model-cal-iref       the loop over IREF -20..+20 % (21 points) at tt
#                             (docs/records/model_cal_iref_tt.txt)
#   make model-cal-mismatch   the loop over 200 fixed-seed mismatch draws of the model's
#                             replica-to-core ratio and comparator offset at tt
#                             (docs/records/model_cal_mismatch_tt.txt)
# Both run the SAR RTL (rtl/sar_cal.sv) in d_cosim around the bias loop's model
# (okadualband_bias, model/okadualband.va) through benches/logic_bench.py, which compiles the
# RTL and the model into its run folder (build/runs/model_cal_*_tt) and applies the logic
# bench's checks to every slot; a failed check is written into the record and the target fails.

.PHONY: model-cal-iref model-cal-mismatch
model-cal-iref: $(VENV)/.installed
	python3 benches/logic_bench.py cal-iref docs/records/model_cal_iref_tt.txt

model-cal-mismatch: $(VENV)/.installed
	python3 benches/logic_bench.py cal-mismatch docs/records/model_cal_mismatch_tt.txt
