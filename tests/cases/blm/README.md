# BLM extractor cases

Hand-written run folders of the blm bench, small enough to read, that document what the
extractor (`python3 -m blm RUN_DIR`) reads. VDD 1.2 V, sweep step 100 mV, bound -VDD/2 = -0.6 V.

- `flipD.dat` is what `wrdata flipD.dat v(blsw) v(nh) v(nl)` writes after the DC sweep of
  direction D: six columns in (scale, value) pairs: sweep, bitline, sweep, node that starts high,
  sweep, node that starts low. One row a point, falling from VDD to the bound. A first line of
  names appears only under `set wr_vecnames` (as in `example/flip1.dat`).
- `run.log` is ngspice's output. The extractor takes the last `vlow0 = `, `vlow1 = ` and
  `bound = ` (volts) in it; the earlier `vlow0` in `example/run.log` stands for a value that a
  later measurement replaced.

| folder | direction 0 | direction 1 | expected |
|---|---|---|---|
| `example` | flips between 0 and -0.1 V: V_flip = -0.1 x 0.2 / 1.4 V = -14.2857 mV, V_low -150 mV | complete sweep, no flip: V_flip = bound = -600 mV, V_low -140 mV | blm_mv = 135.7143, blm1_mv = -460, blm_min_mv = -460, noflip0 = 0, noflip1 = 1 |
| `truncated` | the same, cut at -0.2 V (after the flip) | the same, cut at -0.2 V (no flip yet) | error for both, exit 1 |
