"""ERDON bit-line margin (BLM): the extractor and its statistics.

BLM = V_flip - V_low, per write direction. `python3 -m blm RUN_DIR` reads one sample's
run folder from the blm bench and prints its figures in mV (see `blm.extract`);
`python3 -m blm.stats DIR_OR_FILES...` prints mean, sigma, mu/sigma and the normal
probability plot correlation of many samples (see `blm.stats`).
"""
