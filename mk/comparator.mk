# mk/comparator.mk: the comparator's offset record (DR-12), too long for CI (~7 minutes).

.PHONY: cmp-offset
# cmp_offset with 16 fixed seeds at tt and at fast_hot; every seed's offset, sigma and 3 sigma
# into docs/records/cmp_offset.txt, failed seeds too (written as failed, with the reason)
cmp-offset: $(VENV)/.installed
	python3 tests/test_comparator.py record docs/records/cmp_offset.txt
