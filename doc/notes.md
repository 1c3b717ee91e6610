# ERDON design notes

Each design failure met, as symptom, cause and fix, and the measurements behind the sizes. Every
figure names the command that made it; "schematic" means the netlists in `cells/` as committed at
the time of the run.

The notes of each area stand beside this file, in the same form: the control's timing
(`notes-ctl.md`), the write path and calibration (`notes-wpath.md`), the drawn leaves
(`notes-layout.md`) and the real-number model (`notes-model.md`).  This file keeps the first cut's failures, the bitcell's sizing, the
assembled column and the open questions.

## Design failures (symptom, cause, fix)

1. **NBL reached only -74 mV at code 7 (tt, 1.2 V; expected about -190 mV).** Cause: in `nbl_bank`
   the plate driver's inner node was named `c2`, and SPICE names are case-blind, so it was the port
   `C2`: bit 2's plates never fell. Fix: inner nodes renamed `ka0`, `kb1`, `kc2`. Run: a development
   deck of column_core with ideal timing at tt (`signoff sim`, not committed); after the fix -180 mV.
2. **Kit delay cells do not order with the corners at 1.14-1.2 V.** `sky130_fd_sc_hd__dlygate4sd3_1`
   measured 1.80 ns at tt and 0.87 ns at ss_cold (rise, 50 %), clkdlybuf4s50_1 1.9 and 7.1 ns.
   Cause: not investigated; such cells are characterised at 1.8 V. Fix: the control's chain is its own
   long-channel inverter (`ctl_hinv`, l = 0.5 um), one half-unit each: a pair measured 0.79 ns at tt,
   1.63 ns at ss_cold, 1.85 ns at sf_cold, 0.43 ns at ff_hot (development deck, 4 stages).
3. **The replica rail lost depth: the cells opened while the plates were still falling.** With the
   wordline one half-unit after BOOST, the replica rail was at -54 mV of its -170 mV when RWL rose
   (tt, ideal timing, development deck). Fix: the write wordline window is P(7,11), two half-units
   after BOOST (cells/control.spice).
4. **"non-increasing PWL time points" in the macro deck.** Cause: the bench generator printed times
   to 4 significant digits, so an edge and its end 0.1 ns later printed alike after 1 us. Fix: times
   in ns with ps resolution (`ns()` in scripts/gen_bench.py).
5. **ngspice control lines `if a < 0` and `let x = a > b` misbehave.** `<` and `>` are input and
   output redirection in ngspice's control language: a comparison wrote files named after its right
   side. Fix: `lt`, `gt`, `le`, `ge` everywhere (benches and scripts).
6. **Trapezoidal integration with a 1 ns step ceiling gave a wrong calibration.** The cal bench at tt
   locked code 3 after 5 cycles, against code 1 after 6 cycles with a 0.1 ns ceiling. Fix: gear
   integration (with KLU) and a 1 ns ceiling: code 1, 6 cycles, CAL_DONE at 397.4 ns, the same as the
   trapezoidal 0.1 ns run to 0.1 ns, at a quarter of the CPU time (development copies of
   benches/cal.sp and the first 500 ns of benches/macro.sp at tt).
7. **The FSM passed a stuck-at-1 detector.** With the rule "PRESET passes if ALL1", an ALL0 detector
   stuck at 1 passed every trial 0 and locked code 1 on a die that needed code 5. Fix: a step passes
   only when its detector is high and the other one low (rtl/erdon_cal.sv, `ones` and `zeros`); the
   FSM bench now expects the flag for every stuck detector (`make fsm`: 25 passed, 0 failed).
8. **The blm bench took 180 s a die (the row write alone).** Cause: 16 whole columns with their
   sense amplifiers, trapezoidal 0.05 ns steps, two writes 50 ns apart. Fix: the 15 other columns as
   live write paths (their unselected cells as held access devices: junctions and leakage kept), no
   sense amplifiers, gear, the two writes back to back: 13 s, and V_low equal to 1 uV at tt.
9. **One macro-sized ngspice run holds about 3 GB.** Seen in `ps` for the macro, column and reset
   decks (13 % of 24 GB each). Cause (measured 2026-12-24, second session): in the kit's combined
   models every MOSFET is a subcircuit whose binned `.model` cards depend on the instance's own
   w, l and nf, so ngspice copies all the bins for each instance: about 1 MB an instance, and a
   set-up time that grows faster than the count (an `op` of 100, 400 and 1600 lone nfets took
   0.57, 1.98 and 33 s of "subckt and param expansion"; the macro deck spends 339 s there before
   its first time step, the old row write 13 s of its 16 s). Fix where it is free: identical
   devices in parallel become one instance with `m` (note 16).

10. **The FSM raised a preset at the moment it locked (sf_cold), and kept the replica running.**
    Symptom: after CAL_DONE the replica was preset every cycle and the array's write at cycle 32
    never reached a wordline (cal bench, sf_cold, first control).  Cause: FCLK came from a bare
    nor2_1 driving the FSM's ten flops; on the slow-pfet sf die its edge was slow enough for a
    race between the state flops.  Fix: nor2_2 then clkbuf_4 (cells/control.spice).
11. **TAP was 84 mV at sf_cold (budget: at least 100 mV at 1.14 V).**  Cause: the divider's
    enable switch, a 4 um PMOS, was ~1.8 kohm, not the ~150 ohm assumed, and dropped up to
    0.3 V; the bottom resistor was also shorter than the top ones, so head resistance and
    temperature coefficient did not cancel.  Fix: ten equal 1 x 5.6 um segments (TAP = VDD/10)
    and a 40 um switch: TAP 119 mV tt, 112 mV sf_cold and ss_cold, 131 mV ff_hot and fs_hot
    (cal bench).
12. **The write sequence outran CLK's high phase at sf_cold, and the replica's writes failed at
    fs_hot.**  With inverter half-units (l = 0.5, then 0.3 um) the half-unit was 2.2 ns at sf_cold
    (15 of them exceed 25 ns, so the clock's fall cut the precharge window) and 0.16 ns at fs_hot
    (a 0.65 ns wordline: the replica passed no code, flag raised).  Cause: an inverter chain's
    delay follows the transistors, 6x between those corners.  Fix: each half-unit an inverter
    into a poly resistor and a MIM capacitor (`ctl_hinv`): 0.7 ns tt, 1.4 ns ss_cold, 1.0 ns
    sf_cold, 0.44 ns fs_hot, 0.58 ns ff_hot (a quarter of the cal bench's replica wordline
    window).  Calibration then locks code 1 (tt, sf_cold), 2 (ss_cold, ff_hot), 7 (fs_hot).
13. **WLEN stuck at 0.98 V: every read and write of the addressed row left its wordline high.**
    Cause: row_decoder's inner WLEN buffer node was named `wlen`, which is the port WLEN, so the
    two-inverter buffer latched the port against the control's driver.  Fix: renamed `wlbuf`, and
    `scripts/check_nets.py` (in `make test`) now fails on any net that is a port in another case.
14. **Reads did not update Q (336 of 768 read bits wrong in the first whole-macro run, tt).**
    Cause: with the wordline at P(1,3) and SAE at P(2,6), SAE rose together with the wordline:
    the taps are RC ramps and the wordline path (window gate, a22o, decoder buffer, NAND3, three
    inverters into 16 cells) is about one half-unit slower than SAE's, so the sense amplifier was
    isolated before any split.  Fix: wordline P(1,4), SAE P(3,7): SAE 1.1 ns after the wordline
    at tt (development deck with one column and 16 cells' wordline load).  The price is read
    access: 12.9 ns at ss_cold in the same deck (CLK to PCHB 6.2 ns through the clock delay and
    the window gates, to the wordline 1.7 ns more, to SAE 2.9 ns, to Q 2.0 ns).

15. **The column bench's runs were void after the access fix: "the window of the measure iavg
    ends outside the run".**  Cause: the power window of the macro's pattern (cycles 16-80 after
    its start) was also applied to the column's shorter pattern (64 cycles); ngspice's failed
    measure voided every run (CI-1 had hidden it behind the access error).  Fix: each deck passes
    its own power window (scripts/gen_bench.py, `power_span`).
16. **CI-2's verdict was SIGNOFF FAIL with every unmet row listed** (the post-session CI of the
    first session's last commit, 69 min).  Cause: `signoff/pending` still had a row for the stretch
    row standby_leakage; a stretch row gates nothing, so nothing failed under it, and a pending
    row under which nothing fails is itself a failure ("remove the row").  Fix: the row is gone;
    the missed stretch figure stays in the README's table and in the sign-off's own note.  The
    same CI took 66 min in its spec stage (plan: 60 min for all of CI).  Cause: 360 CPU-min of
    runs on 6 jobs, and the 1.0 V macro run (31 min) queued behind them.  Fix: the held
    unselected cells of the column bench and the blm row write are 4 instances with `m` instead
    of 30 (note 9; the column at ss_cold gave the same figures both ways, 283.5 % and 13.46 ns),
    the generated decks run with device bypass, and sign-off runs on 8 jobs.  Bypass, measured
    with `signoff sim` against the runs without it: macro at tt 15 min instead of 31 (0 errors,
    5.561 ns, 52.58 uW; without: 5.56 ns, 52.6 uW), at 1.0 V 17 min (14.055 ns, 45.25 uW;
    without: 14.1 ns, 45.2 uW); column at ss_cold 9 min instead of 16 (13.44 ns, far bitline
    63.5 mV; two runs without: 13.46 and 13.52 ns, 62.2 and 63.2 mV).  In the blm bench's row
    write it moved V_low by 1 mV (39.5 to 38.7 mV) for 2.4 s a die, so the blm decks keep it off.
    Result: CI-3, the whole of `.ci/run` on a clean clone, took 47 min (238 CPU-min) and ended
    SIGNOFF OPEN.

Notes 17 to 20 come from a first set of periphery leaves drawn in a row-and-channel style (one
metal2 track a net), since replaced by the compact leaves of the layout notes
(`doc/notes-layout.md`); the lessons and the sense amplifier's sizing stay.

17. **The first write_driver GDS held a kit cell.** Magic's `load write_driver` found a cell of that
    name in the kit's SRAM macro library on its search path, and `gds write` copied that cell's GDS
    ("Copying output for cell write_driver from ...sram_1rw1r_32_256_8_sky130.gds"). Fix: every
    leaf is drawn under a scratch name and renamed just before it is written (layout/*.tcl).
18. **LVS found 3 of 9 NMOS in the first drawn write driver.** Cause: the device generator reuses
    one cell for equal parameters, so a device placed by "the newest child cell" picked nothing for
    the second and later devices of one size. Fix: the placed cell is read from the instance
    (`instance list celldef`) in `dev` (layout/rows.tcl). Run: `signoff run layout/periphery.toml`.
19. **The bank's first array broke the MIM rules.** Magic: "MiM cap spacing to unrelated metal3 <
    1.34 um" (capm.11) and via2 too near a capacitor (capm.8): the bottom-plate tabs of one row ran
    down into the gap beside the row below. Fix: unit pitch 8.5 x 8.2 um, so each gap holds two
    metal2 lines with 1.34 um to every other capacitor (layout/nbl_bank.tcl).
20. **The drawn column read 1 as 0 at ss_cold** (core bench through the extracted column_core,
    `signoff run signoff/column.toml`, 2026-12-24). Symptom: with 733 mV of bitline split the latch
    resolved (sab 0.05 V within 1.5 ns of SAE) but y = !sab rose only 4 ns later and SAE fell before
    the SR latch was set. Cause: the channel-routed sense amplifier puts 13-16 fF of wiring on each
    inner node (extraction: sa 14.1, sab 16.3, x 14.2, y 12.7 fF), against the ~5 fF its minimum
    output stage was sized for; reordering the rows so the latch stands next to its metal3 columns
    took sa/sab from 19.0/20.6 fF to 14.1/16.3 fF but did not mend it. Fix: x and y inverters
    0.84/1.68 um and the SR latch's pull-ups 0.84 um, series NMOS 1.68 um (cells/sense_amp.spice);
    core_rw then held at tt, ss_cold and ff_hot, with SAE to Q 5.16 ns at ss_cold against 1.28 ns
    on the schematic (core bench). Second fix: the amplifier drawn as two blocks side by side (the
    sense latch, then the output latch) on shared channel slots, sa and sab apart with like
    neighbours: sa 9.6, sab 11.6, x 9.4, y 8.4 fF, SAE to Q 3.57 ns at ss_cold (0.90 tt, 1.83
    ff_hot).  The rest of the gap was the channel style itself; the compact sense amplifier that
    replaced it (latch at the cell's pitch, 3.0 and 2.8 fF on sa and sab) gives 1.63 ns at
    ss_cold in the same core bench through the assembled column (`signoff run
    signoff/column.toml`, 2026-12-24 20:57 UTC).

## Open design questions (measured, not yet solved)

- **TAP error at FOOTR falling** (review F3, budget 5 mV): 8.3 mV at tt (cal bench, gear). The
  replica bitline's ~45 fC lands on TAP when it is pulled from VDD to TAP. A first fix (decoupling
  3.4 -> 6.8 pF, Thevenin resistance 2.9 -> 1.9 kohm) took it from ~14 mV (ideal-timing development
  deck) to 8.3 mV.
- **Rail rise while the cells flip** (review F2): the flipping cells' charge and their pull-up
  current lift the floating rail by tens of mV, about the assist step itself, so at a low locked
  code the rise exceeds 25 % of the assist depth. C_F would have to grow several times; not done.
  The blm bench's V_low is above ground at the locked code 1 (+48 mV tt, +39 mV sf_cold): the
  rise outweighs one code step.  The strong pull-up that places V_flip (bitcell notes) is what
  feeds the rail while the cell flips.
- **fs_hot locks the top code** (code 7, no flag: it passed at 6).  In this kit fs is the
  slow-nfet, fast-pfet die, the hardest to write; with the rail rise above, the replica needs
  most of the bank there.
- **The calibration's decision at ss_cold sits within the simulator's noise** (review F11).  The
  cal deck at ss_cold, written once by `signoff sim` and run twice by ngspice with nothing
  changed, locked code 1 in 6 cycles (tap_err 8.1 mV) and then code 2 in 7 cycles (8.2 mV); the
  column deck at ss_cold likewise locked code 2 once and code 1 once, and its rail_rise figure
  moved from 284 % to 134 % with the deeper code (2026-12-24, second session).  Two things
  follow: ngspice runs of these decks are not bit-for-bit repeatable on this machine (the same
  input, the same seed), and at ss_cold one replica trial at code 0 or 1 is decided by less than
  the solver's tolerance.  Locking one code deeper is the safe side (more assist); the decision
  margin itself is the pending cal_decision_margin bench.
- **Simulation cost**: one whole-macro transient of 5.6 us takes about 31 min of one core and
  3.3-4.2 GB, of which about 8 min is ngspice's set-up of about 2,800 kit device instances
  (note 9).

## The bitcell and its benches

Block: `cells/bitcell.spice` (6T cell), `benches/snm.sp`, `benches/flip.sp`,
`scripts/sample_stats.py`. Schematic only; the cell is not drawn yet.

### Two facts about the kit that change the plan

1. **In this kit, process `sf` has a fast nfet and a slow pfet, and `fs` has a slow nfet and a fast pfet.**
   `parameters_fet_sf.spice` gives nfet_01v8 delvto -27 mV, u0 +5 %, vsat +15 %, and pfet_01v8
   a threshold 37 mV higher, u0 -10 %, vsat -40 %. Measured drain current, |Vgs| = |Vds| = 1.2 V, W/L = 1/0.15,
   27 C (the corner's header with `.temp 27`): nfet tt 156 uA, sf 187 uA, fs 126 uA; pfet tt 50 uA, sf 37 uA, fs 64 uA (plain ngspice on the
   header of signoff's run.sp). So the locked corner `sf_cold` is the **easiest-to-write** and the
   **read-worst** die. The write-worst die is `fs`. Its worst condition in the operating range is
   1.14 V, 70 C (nominal V_flip with PD 1.0/0.3, PU 0.84/0.15, PG 0.6/0.3: fs 1.14 V 0 C +192 mV, fs 1.14 V
   70 C +162 mV, fs 1.32 V 70 C +229 mV, ss 1.14 V 0 C +290 mV, sf 1.14 V 0 C +400 mV). The limits
   file's corner comments ("sf_cold: weak access NMOS against a strong load PMOS ... the write-worst
   die", "fs_hot: ... the read-stability-worst die") describe the opposite of what the models do.
   The corners are locked, so they stay; the write figures below are also given at fs_hot and at
   fs, 1.14 V, 70 C (`--corner fs_hot --at vdd=1.14`).
2. **The pfet mismatch is about 22 mV at 0.42/0.15, not 107 mV.** In `models_fet.spice`, the nfet_01v8
   mismatch term sits inside the geometry factors (0.064/L + 0.992)(0.245/W + 0.965)(0.056/WL + 0.999). The
   pfet_01v8 term does not: it is 5.856 mV·um / sqrt(WL) alone. Review finding F9 applied the nfet's
   factors to the pfet. Measured sigma(Vth), 300 instances, tt, MC_MM_SWITCH=1: nfet 0.42/0.15 52.6 mV,
   0.60/0.45 11.5 mV, 1.00/0.30 10.0 mV; pfet 0.42/0.15 22.1 mV, 0.84/0.15 15.6 mV.

Because of fact 1, the first sizing target (mean V_flip +60 to +150 mV **at sf_cold**, so that calibration lands at a middle code) can't be met as
stated without breaking the write on fs dies (see "Sizing attempts", attempt 4). It keeps the goal's
intent instead: on the write-worst die (fs, 1.14 V, 70 C) the cell writes unassisted at a grounded
bitline with a little room, at mean V_flip +92 mV. This is the design kept for the first cut (the specification's
rows at ss_cold and sf_cold judge the easier dies; project rows add fs at 1.14 V). The knob is
PG's length (table below).

### Final sizes

| device | W/L (um) | W·L (um²) | reason |
|---|---|---|---|
| PD (x2) | 1.00 / 0.30 | 0.300 | L at 2x minimum for matching (sigma Vth 53 → 10 mV); W for a PD/PG strength ratio of about 2.5 (read SNM ≥ 238 mV in every sample at the read-worst die) and a small series drop in the read current |
| PU (x2) | 0.84 / 0.15 | 0.126 | sets V_flip against PG. A long, weak PU leaves V_flip at the other inverter's trip point (400-550 mV, attempt 1); a strong PU brings it near +100 mV on the write-worst die. sigma Vth 16 mV |
| PG (x2) | 0.60 / 0.45 | 0.270 | the V_flip knob: longer L weakens it against PU. Its threshold is the main term in sigma(V_flip): sigma Vth 11.5 mV gives sigma(V_flip) 14-16 mV. W 0.60 keeps the read current ≥ 19 uA at ss_cold in every sample |

Sum of W·L over the six devices: 2 × (0.300 + 0.126 + 0.270) = **1.392 um²**. The cell is symmetric.
Junctions: ad = as = W × 0.29 um, pd = ps = 2(W + 0.29) um (one contacted end each side). The drawn cell
shares diffusions, and its extraction replaces these values.

### Figures

All 200-seed runs are signoff's own sample runs (schematic). Each table's statistics come from
`python3 scripts/sample_stats.py 'build/signoff/erdon.sim.BENCH/spec/BENCH/RUNS_sample_*' NAMES`
run immediately after the signoff command (every signoff run empties the folder). CPU time is
`/usr/bin/time` around the signoff command: user + sys of signoff and all its ngspice runs.
Signoff ran about 4 samples at a time on its own; nothing beyond `--samples` was passed.

#### Write-trip point V_flip (bench flip, 200 seeds at every corner)

Command: `signoff sim signoff/erdon.toml flip --corner C --samples 200 [--at vdd=1.14]`.
Direction 0: q = 1 written by BL falling. Direction 1: q = 0 written by BLB falling (same cell).

| corner | V_flip0 mean / sigma (mV) | V_flip0 min | V_flip1 mean / sigma (mV) | V_flip1 min | no flip | CPU (user+sys), wall |
|---|---|---|---|---|---|---|
| tt (1.2 V, 27 C) | 234.0 / 14.1 | 191.6 | 234.1 / 15.5 | 189.6 | 0 | 146.0+9.0 s, 38 s |
| ss_cold | 245.0 / 14.2 | 202.6 | 245.1 / 15.7 | 199.6 | 0 | 156.2+9.6 s, 42 s |
| sf_cold | **350.6 / 14.6** | 308.6 | **350.9 / 16.2** | 302.6 | 0 | 156.9+8.9 s, 41 s |
| fs_hot (1.32 V, 70 C) | 126.7 / 14.3 | 83.6 | 126.6 / 15.5 | 81.6 | 0 | 271.2+13.6 s, 70 s |
| ff_hot | 217.6 / 13.9 | 175.6 | 217.5 / 15.2 | 174.6 | 0 | 191.7+10.3 s, 43 s |
| fs, 1.14 V, 70 C (`--corner fs_hot --at vdd=1.14`) | **92.0 / 13.9** | 50.6 | **91.8 / 15.1** | 47.6 | 0 | 165.9+9.4 s, 43 s |

- Sigma(V_flip) ≤ 22 mV, one direction, 200 seeds: met at every corner (13.9 to 16.2 mV; ss_cold 14.2/15.7,
  sf_cold 14.6/16.2). The two directions' sigmas differ by about 1.5 mV at every corner. Both directions
  use the same 200 draws, so the difference is one draw's, repeated; the standard error of each sigma is about 0.75 mV.
- Mean V_flip: see above. sf_cold mean is +351 mV, outside the first target's +60..150 window, on purpose. The
  write-worst condition (fs, 1.14 V, 70 C) sits at +92 mV, and its lowest of 200 samples is +48 mV, so every
  die writes unassisted at a grounded bitline. With TAP = +100 mV, the calibration will lock code 1 on
  tt, ss and sf dies and about code 2-3 on fs dies. It lands at a middle code nowhere.
- One nominal run: `signoff sim signoff/erdon.toml flip --corner sf_cold --samples 0`: 1.72+0.20 s CPU,
  1.4 s wall (plain `ngspice -b run.sp` in its folder: 0.46 s).

#### Read SNM (bench snm, 200 seeds, both supply ends, as the locked rows run it)

Command: `signoff sim signoff/erdon.toml snm --corner C` (the rows rsnm_mu_sigma and rsnm_mean set 200
samples at vdd 1.14 and 1.32). rsnm_mv is the smaller lobe.

| corner | VDD | rsnm mean (mV) | sigma | mu/sigma | min | CPU (user+sys), wall |
|---|---|---|---|---|---|---|
| tt | 1.14 | 291.0 | 6.25 | 46.6 | 275.4 | 263.8+16.8 s, 68 s (both VDD) |
| tt | 1.32 | 346.8 | 6.09 | 56.9 | 331.6 | |
| ss_cold | 1.14 | 280.1 | 6.31 | 44.4 | 264.4 | 285.2+17.5 s, 69 s |
| ss_cold | 1.32 | 337.6 | 6.22 | 54.3 | 322.1 | |
| sf_cold | 1.14 | **253.1** | 6.11 | **41.4** | 237.8 | 267.6+17.0 s, 72 s |
| sf_cold | 1.32 | 303.4 | 6.18 | 49.1 | 284.9 | |
| fs_hot | 1.14 | 326.6 | 5.96 | 54.8 | 311.0 | 237.4+15.6 s, 59 s |
| fs_hot | 1.32 | 376.3 | 5.72 | 65.8 | 359.5 | |
| ff_hot | 1.14 | 304.6 | 5.96 | 51.1 | 288.8 | 239.1+15.3 s, 44 s |
| ff_hot | 1.32 | 353.1 | 5.68 | 62.2 | 336.8 | |

- Read SNM (mu/sigma ≥ 7, limit 6): met everywhere. The worst case is sf_cold at 1.14 V, mu/sigma 41. Signoff printed
  "row rsnm_mu_sigma, met on the schematic" and "row rsnm_mean, met on the schematic" at every corner.
- Every sample crossed 3 times (a plain bistable butterfly).
- One nominal run: `signoff sim signoff/erdon.toml snm --corner sf_cold --samples 0`: 1.60+0.19 s CPU,
  1.3 s wall (plain ngspice: 0.27 s).

#### Read current (bench snm, figure iread_ua; same runs as the SNM table)

Cell holding q = 0, WL = BL = BLB = VDD, current from BL through PG and PD in series.

| corner | VDD | mean (uA) | sigma | min |
|---|---|---|---|---|
| ss_cold | 1.14 | **21.1** | 0.86 | **19.0** |
| fs_hot | 1.14 | 19.5 | 0.75 | 17.7 |
| tt | 1.14 | 24.8 | 0.91 | 22.5 |
| sf_cold | 1.14 | 30.9 | 1.06 | 28.3 |
| ff_hot | 1.14 | 28.1 | 0.92 | 25.8 |

Read current (≥ ~15 uA at ss_cold): met. A 16-cell bitline of ~25 fF splits 100 mV in 25 fF × 0.1 V / 19 uA
= 0.13 ns in the weakest sample. The lowest read current in the operating range is on the fs die at 1.14 V and 70 C, not at
ss_cold: the read_access row is judged only at ss_cold.

#### Sizing knob: PG length (nominal, no mismatch)

V_flip0 nominal in mV. These came from a scratch runner (in /tmp, not committed): the header of signoff's own
run.sp for the corner, a bitcell with the sizes in the row, then the bench deck unchanged. Its nominal
results equal signoff's: 535.1 mV for attempt 1 at sf_cold both ways. Read SNM at sf_cold 1.14 V, read current at ss_cold 1.14 V.

| PD / PU / PG (W/L, um) | tt | ss_cold | sf_cold | fs_hot | ff_hot | fs 1.14 V 70 C | rsnm | iread |
|---|---|---|---|---|---|---|---|---|
| 1.0/0.3, 0.42/0.6, 0.6/0.3 (attempt 1) | 471.5 | 426.5 | 535.1 | 471.6 | 560.6 | 363.6 | 178 | 27.1 |
| 1.0/0.3, 0.84/0.15, 0.6/0.40 | 257.6 | 260.6 | 367.5 | 162.6 | 256.6 | 117.6 | 251 | 23.0 |
| **1.0/0.3, 0.84/0.15, 0.6/0.45 (final)** | 235.6 | 245.6 | 351.6 | 127.6 | 220.6 | 93.6 | 259 | 21.2 |
| 1.0/0.3, 0.84/0.15, 0.6/0.50 | 213.6 | 231.6 | 337.5 | 93.6 | 184.6 | 68.6 | 266 | 19.7 |

Each +0.05 um of PG length lowers V_flip by 14-35 mV (least at sf, most at fs) and the read current by about 1.6 uA.

### Sizing attempts that failed

1. **PU long and weak (PD 1.0/0.3, PU 0.42/0.6, PG 0.6/0.3).** Symptom: V_flip 535 mV at sf_cold, 364 mV
   at fs 1.14 V 70 C, far above the target. Cause: a weak PU lets PG pull q down to the other inverter's trip
   point, so V_flip sits near that trip point (400-550 mV) and hardly depends on PG. Fix: a strong PU (0.84/0.15),
   so V_flip is set by PG's saturation current against PU's linear current; PG lengthened to 0.45 to place it.
2. **A wider PU instead of a longer PG (PU 1.26/0.15, PG 0.6/0.3).** It places V_flip as well (fs 1.14 V 70 C:
   +112 mV), but sigma(V_flip) is 17 mV against 13-14 mV (60-seed scratch runs), because a 0.6/0.3 PG has sigma Vth
   17 mV (the kit's formula).
   Fix: keep PU at 0.84 and lengthen PG.
3. **A smaller PD (0.84/0.15 or 0.70/0.30).** 60-seed scratch runs. PD 0.84/0.15: sigma(V_flip) 17-18 mV at fs and
   read-SNM sigma 10 mV, because a minimum-L nfet has large mismatch. PD 0.70/0.30: sigma(V_flip) unchanged
   (14 mV), SNM mu/sigma 33, read current 19.9 uA nominal. Not a failure. PD 0.70/0.30 is open as an area saving of 0.18 um².
   It keeps 1.0/0.3 for read-current margin in this first cut.
4. **The first target taken literally (sf_cold mean +60..150 mV).** PU 3.0/0.15, PG 0.42/0.6: sf_cold +129 mV, but
   ss_cold -31 mV, and at fs 1.14 V 70 C no flip down to -570 mV. Read current 14.2 uA at ss_cold. With
   PU 2.0/0.15: sf_cold +192, ss_cold +47, fs -360 mV. Cause: between sf and fs, the PU/PG strength ratio
   swings by about 1.9x (fact 1). In the ratio-set regime that a low V_flip needs, this moves V_flip by
   250-500 mV. No size fixes it; the target has to be set at the write-worst die (see above).

### Bench design and the bench failures met on the way

**snm.sp** uses one bitcell instance, so both half-cells carry the same mismatch draw. Its loop is opened from
outside: a B-source drives q (or qb) through a 1 mΩ resistor while the other node is read, and the
resistors toggle to 1 TΩ by `alter` between two sweeps in the same run. It uses rotated axes (Seevinck, List and Lohstroh, "Static-noise
margin analysis of MOS SRAM cells", IEEE JSSC 1987). Each sweep is over u = (q - qb)/√2, and the forced node is a
function of u and the read node (q = qb + √2·u), so the circuit itself solves for the point of the
curve on each slope +1 line. The gap d(u) = v_R - v_L needs no interpolation. Each lobe's side =
max(d, u ≤ 0)/√2 and max(-d, u ≥ 0)/√2. Cross-checked against an independent computation (plain VTC
sweeps, rotation and interpolation in numpy) on 14 cells (the final cell and read-unstable test cells with
mismatch), including near-zero lobes: agreement within 0.03 mV.
- Failure: at tt, the first-cut cell's butterfly crossed **5 times**, not 3. The read-loaded inverters'
  gain near the middle was below one: a stable middle point with two small lobes. The first version of the
  bench accepted only 3 crossings and failed. Fix: any count.
- Failure: a middle-crossing split gave a **wrong positive**. On a deliberately read-unstable test cell (PD 0.42/0.6,
  PG 1.6/0.15, sf_cold, seed 1), the q = 1 state was gone, yet a third, middle equilibrium at q - qb = -0.13 V gave
  a 33 mV "lobe" on the q = 1 side. Fix: split at u = 0. A positive side there needs a stable
  state with q > qb (d goes from negative to positive beyond it). That cell now reads -2.6 mV, and seed 2 reads -13.9 mV.
- An incomplete sweep, or a read-current point not holding q = 0, prints no figure and exits 1 (checked
  by truncating a sweep).

**flip.sp** has one cell and two DC sweeps of 1711 points (VDD to -VDD/2 in 1 mV steps). The start state comes from `.nodeset`
set by a parameter st. Direction 1 runs `alterparam st=0` and `reset`. Checked via signoff (3 samples):
direction 0 repeated after a reset gives the same flip point to the µV, so both directions are the same
cell. Each sweep checks its first point (nh - nl > VDD/2) and its length, and otherwise exits 1 without
figures (checked with st = 0 for direction 0: "sweep 0 did not start from q = 1", exit 1). A
complete sweep without a flip prints the bound and noflipN = 1 (checked with an unwritable test cell:
vflip0_mv = -570, noflip0 = 1). flip0.dat / flip1.dat: `wr_singlescale`, no header, four columns:
sweep value, bitline, node that starts high, node that starts low.
- Failure: figures held in `let` vectors vanished after the second sweep ("&vflip0: no such variable").
  A vector belongs to the plot that was current when it was made. Fix: keep figures in `set` variables.

### Noticed and left alone

- Rerunning a run folder's `run.sp` with plain `ngspice -b` gives a **different mismatch draw** from
  signoff's own run of that file (sf_cold sample 1: signoff 308.55 mV, plain ngspice 352.55 mV). Signoff's
  runs are repeatable among themselves. To reproduce a sample, use signoff, not the folder's deck.
- The flip bench's `meas` also prints `vf0`/`vf1` (in volts), which signoff lists as figures. They are
  harmless, but `vflip0_mv`/`vflip1_mv` are the figures.
- Signoff ran about 4 samples in parallel (CPU/wall ≈ 3.8) on its own.
- The locked corners' comments misname sf/fs (fact 1). BLM rows at ss_cold and sf_cold will pass easily with
  this cell, but that is the easy end. Consider a project row for the write at fs (fs_hot with `at = {vdd = 1.14}`).
- Project rows in `signoff/erdon.toml` now hold flip.vflip0_mv and flip.vflip1_mv to sigma at most
  22 mV at ss_cold and sf_cold (the F9 budget) and the write at fs, 1.14 V (`flip_fs_low`).
