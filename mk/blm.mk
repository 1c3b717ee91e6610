# BLM extractor and statistics (included by the top Makefile; run from the repository's root).
#   make blm-test    the extractor's and the statistics' tests
#   make blm-stats   count, mean, sigma, mu/sigma and normal-plot correlation of every sample that
#                    `signoff sim signoff/erdon.toml blm` left (one sub-folder a sample, run.log
#                    and the extractor's post.log in each)

PYTHON ?= python3
BLM_DIR ?= build/signoff/erdon.sim.blm/spec/blm
BLM_STATS = $(PYTHON) -m blm.stats $(BLM_DIR)

.PHONY: blm-test blm-stats

blm-test:
	$(PYTHON) -m pytest -q tests/test_blm.py

blm-stats:
	$(BLM_STATS)
