# mk/sweeps.mk: recorded sweeps, too long for CI (results written to docs/records, failures too).

.PHONY: iref-sweep cal-mismatch
# DR-4, DR-13: IREF across one LSB at tt and at fast_cold, the calibrated error's +-1/2 LSB sawtooth
iref-sweep: setup
	python3 tests/iref_sweep.py docs/records/iref_lsb_tt.txt tt
	python3 tests/iref_sweep.py docs/records/iref_lsb_fast_cold.txt fast_cold

# DR-16 and the issue's mismatch record: cal over 16 fixed seeds at slow_hot and at fast_cold
# (calibration error, lock time and the highest V_CE of every npn13G2 over each run)
cal-mismatch: setup
	python3 tests/cal_mismatch.py docs/records/cal_mismatch_slow_hot.txt slow_hot
	python3 tests/cal_mismatch.py docs/records/cal_mismatch_fast_cold.txt fast_cold

.PHONY: dr1-corners
# DR-1, DR-13: the replica-to-core ratio over 16 seeds at tt, slow_hot and fast_cold
dr1-corners: setup
	python3 tests/dr1_corners.py docs/records/dr1_ratio_corners.txt

.PHONY: en-ramp
# issue 6: EN already high as the supplies come up (EN tied to VDDL), at tt, slow_hot and
# fast_cold, and a 2 us supply ramp at tt: the search held by vccb_ok until VCCB is present
en-ramp: setup
	python3 tests/en_ramp_record.py docs/records/en_ramp.txt
