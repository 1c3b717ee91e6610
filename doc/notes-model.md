# ERDON design notes: the real-number model
<!-- ------------------------------------------------------------------------------------------ -->
<!-- notes-model: rtl/erdon_model.sv, its command bench benches/model.py (rows model_code,        -->
<!-- model_access, model_bank_fit), make model-check and the planted half-size bank unit         -->
<!-- ------------------------------------------------------------------------------------------ -->

Every figure names its run: `signoff sim signoff/erdon.toml model --corner C --out
/tmp/h2/m_C`, one corner at a time, each wrapped in `/usr/bin/time -v`.  The model runs in
Icarus Verilog 13 (`iverilog -g2012`): it takes real ports, real variables and real delays, and
the bench needs nothing more.  Verilator was not used.

## 1. The model's equations

`rtl/erdon_model.sv` has the pins of `cells/erdon.spice`; VDD and VSS are real ports, every
other pin is logic.  Its parameters are module parameters; the bench writes them per corner into
`erdon_model_params.svh` in the run folder, which `tb/erdon_model_tb.sv` includes.

1. Assist depth of the main rail and of the replica's half bank:
   dV(c) = (VDD - VSS) c Cu / (C_F + 7 Cu + C_par), and the same with Cu_r, C_F,r, C_par,r.
2. The replica's assisted level in a trial from TAP, direction d (0: writes 0, 1: writes 1):
   L_d(c) = K_TAP VDD + TAP_INJ - dV_r(c) + R_d(c), where TAP_INJ is the step the rail takes
   above TAP when FOOTR opens and R_d(c) the rail's mean rise while the wordline is high (the
   level is the low bitline's mean over the wordline's window; failure 7).
3. A replica write passes when the replica cell's flip point lies above that level:
   V_f,d - L_d(c) > 0.  The preset (to 1, from VSS at code 7) passes when V_f,1 is above its
   own level.  The eight replica cells are equal (a corner run is the nominal die), so they all
   pass or all fail, and ALL0 and ALL1 follow T_REP after CLK rising (the replica's wordline
   fall).
4. The search is the FSM itself: `rtl/erdon_cal.sv` is instantiated, clocked by !CLK & !DONE,
   so it locks the first passing code plus one guard step, or 7 with the flag.
5. Read access, CLK rising to Q: t = T_WL + T_TRK + T_SENSE + TAU ln(SPLIT_REF / S) + T_OUT,
   with the bitline split at SAE S = SLEW T_TRK (T_TRK: the wordline's copy from the wordline
   to SAE) and T_OUT the latch-to-Q delay of a rising or a falling Q.  A split below 50 mV reads
   X.
6. Bit-line margin at the locked code: BLM = mu_f - (-dV(c) + R_0(c)), mu/sigma = BLM / sigma_f.
   The replica copies one main column's write path per cell (the plan), so the main rail's rise
   per flipping cell is taken as the replica's.  R_0 is the mean rise, not the highest level
   that the plan's V_low takes, so this figure reads high against the blm bench's; it is
   printed, not judged.

## 2. Where each parameter comes from

Every parameter comes from a block simulation that the bench runs at the corner, on the sign-off
tool's header and cell netlist (the drawn column_core extracted).  The table below names each
deck; the decks and logs stay in the run folder under these names.

| parameters | deck | block and stimulus |
|---|---|---|
| Cu, C_F, Cu_r, C_F,r | bank | the MIM units at their drawn sizes, each charged by a 1 V ramp |
| C_par (main) | bank | nbl_bank on the cal deck's 500 fF rail load: FOOT off, BOOST, the rail 2 ns later, codes 0 to 7; C_par from the least-squares slope |
| all edges of the replica and the read | ctl | control, row decoder, replica column and the sixteen columns' gates on the control's lines (devices with m), no FSM: a read of row 15, then a trial from TAP |
| K_TAP, TAP_INJ, C_par,r, R_d(c), the preset's level | replica | replica_column on the control's measured edges (the wordline with its measured 20-80 % ramps): preset, trial 0, a preset to 0, trial 1 at every code; per trial TAP, the low bitline at the wordline's rise, its mean and its highest level while the wordline is high |
| V_f,0, V_f,1 | flip | the flip bench's deck (benches/flip.sp) on the nominal die |
| mu_f, sigma_f | flip_seed1..16 | the same deck on sixteen headers with mismatch on and seeds 1 to 16 |
| SLEW, T_SENSE, TAU, SPLIT_REF, T_OUT | column | column_core (extracted) on the control's read edges, Q loaded by a kit flop and 20 fF: reads of row 14 and row 15 in turn, the last with SAE at half its delay after the wordline (TAU from the two splits) |
| T_WL, T_TRK, T_REP | ctl | as above |

The transistors' figures come from two more decks in the same run.  The code is the cal deck
(`benches/cal.sp`, which runs at `option trtol=1`; section 5); the access is a
deck of the column bench's device with DONE a source and the FSM and the replica left out (none
of their lines moves in a read after lock), timed as the column bench times it: CLK at the
macro's pin after its clkbuf_16 to Q15 at VDD/2, the slower of a rising and a falling Q15, at
the column bench's transient settings.

## 3. Figures at each corner

The following table gives the model bench's figures at the five corners of CI, one run each
(code_error and access_error_pct are the rows' figures: at most 0 codes and at most 15 %).  The
transistors' decision margin is the cal deck's: the last replica cell's flip before its
wordline falls at the passing code, and how far the slowest cell stayed from its flip at the
code below; the model's is V_f - L(c) at the same codes.

| corner | run | code (transistors / model) | cycles | decision (transistors) | decision (model) | access ns (transistors / model) | access error | bank fit |
|---|---|---|---|---|---|---|---|---|
| tt | /tmp/h2/m_tt | 1 / 1 | 6 / 6 | code 0 passes, 1694 ps | code 0 passes by 98.1 mV | 4.513 / 4.376 | 3.04 % | 0.46 mV |
| ss_cold | /tmp/h2/m_ss_cold | 1 / 1 | 6 / 6 | code 0 passes, 3818 ps | code 0 passes by 138.6 mV | 9.774 / 9.526 | 2.54 % | 0.83 mV |
| sf_cold | /tmp/h2/m_sf_cold | 1 / 1 | 6 / 6 | code 0 passes, 1916 ps | code 0 passes by 216.9 mV | 8.826 / 8.722 | 1.18 % | 1.98 mV |
| fs_hot | /tmp/h2/m_fs_hot | 5 / 5 | 14 / 14 | code 4 passes, 934 ps; code 3 fails, 740 mV from its flip | code 4 passes by 47.7 mV; code 3 fails by 20.7 mV | 3.083 / 3.058 | 0.79 % | 0.59 mV |
| ff_hot | /tmp/h2/m_ff_hot | 1 / 1 | 6 / 6 | code 0 passes, 1315 ps | code 0 passes by 35.6 mV | 2.437 / 2.427 | 0.40 % | 0.53 mV |

The model's other figures at the same runs: bitline split at SAE 446 mV tt, 582 mV ss_cold,
808 mV sf_cold, 305 mV fs_hot, 390 mV ff_hot; BLM mean at the locked code (section 1, item 6)
250.8 mV tt, 278.6 mV ss_cold, 372.4 mV sf_cold, 229.3 mV fs_hot, 226.9 mV ff_hot, with
mu/sigma 12.8 to 20.4 from sixteen dies (sigma_f 17.7 mV at tt against the flip bench's 14.1 mV
over 200 dies: sixteen dies give sigma within about 18 %).  The transistors' one-read access
agrees with the column bench's, which times every toggling read of its whole pattern: 9.71 ns
at ss_cold, 8.85 ns at sf_cold, 3.10 ns at fs_hot in its run /tmp/s8/col (control notes,
section 3).  The model is fastest where it errs most (tt, ss_cold, 2.5 to 3 %): its control
block carries the sixteen columns as gate loads with m, without their wiring.

The following table gives the CPU time of each run (user and system time of the sign-off tool
and all its runs, from /usr/bin/time) and its three parts as the bench prints them.

| corner | whole run | block simulations | cal deck (trtol 1) | one-read deck |
|---|---|---|---|---|
| tt | 365 s | 152 s | 166 s | 44 s |
| ss_cold | 351 s | 146 s | 161 s | 41 s |
| sf_cold | 343 s | 142 s | 158 s | 40 s |
| fs_hot | 448 s | 133 s | 266 s | 46 s |
| ff_hot | 291 s | 111 s | 134 s | 44 s |

The largest process of each run held 1.9 GB (the cal deck and the one-read deck alike).  The
control block (deck ctl) is about 90 s of the block simulations, most of it ngspice's set-up of
the control's kit cells.

Since 2026-12-25 (evening) the control block runs on KLU with device bypass (it ran on the Sparse
solver, whose factorisation was a fifth of its time; its edges moved 9 ps at most at tt, against
60 ps between a 0.05 and a 0.02 ns step ceiling), and the bench reads the cal deck only up to
lock (the deck's `search_only`; it reads nothing after it).  The following table gives the CPU
of each run before and after, user and system time of `signoff sim signoff/erdon.toml model
--corner C -j 1` (runs /tmp/s14/hC/base and /tmp/s14/hC/ev2 of 2026-12-25, on a machine shared
at load 4 to 10, about 10 % of noise); every figure the sign-off reads stayed (code_error 0,
access error within 0.2 %, bank fit within 0.06 mV, the decision margins within 0.8 mV, the
narrowest, fs_hot's failing trial, up from 21.0 to 21.8 mV).

| corner | before | after |
|---|---|---|
| tt | 360 s | 232 s |
| ss_cold | 367 s | 239 s |
| sf_cold | 370 s | 221 s |
| fs_hot | 488 s | 390 s |
| ff_hot | 401 s | 210 s |

At fs_hot the cal deck's search alone is about 245 s up to lock; the bench repeats the cal bench's
search there, which only a shared result (a cache, which the sign-off's benches may not keep)
would save.

## 4. The planted fault

`tests/faults/bank_half_unit.patch` draws unit 0 of `cells/nbl_bank.spice` at 5.3 um square in
place of 7.5 um (half its area), a slip of one instance's size.  The bank's depth per code then
leaves the straight line that the model's equation 1 assumes: the bench prints bank_fit_mv, the
largest departure of either bank's depth from its fitted line, and the project row
model_bank_fit holds it to 5 mV (0.46 to 1.98 mV unfaulted, table above; the replica's rail
bends by up to 2 mV at code 7 on the cold dies).  With the patch the
bank deck alone at fs_hot gave 14.6 mV (development copy of the bench's bank block on a
patched netlist, /tmp/h2/dev/fault), and the sign-off's own fault check (`signoff run
signoff/erdon.toml --only faults -j 1 --out /tmp/h2/faults`) planted it and read 13.55 mV at
tt: row model_bank_fit failed, as it must (log: /tmp/h2/faults/faults/bank_half_unit/run.log).
That check's clean pass reruns the whole specification, not the one row, and its process ended
without a verdict while a whole sign-off of the lead ran beside it, so the verdict of the
faults check is CI-5's; the unfaulted figure is 0.46 mV at tt (/tmp/h2/m_tt).

The row is judged at tt only: a drawn size sets the weighting at every corner alike, and the
sign-off reruns a fault's row at each of its corners, so one corner keeps the fault's price to
one run of the model bench.  A circuit slip cannot fail model_code or model_access with this
bench: every parameter comes from the same netlist as the transistors' decks, so a slip moves
both sides alike.  What the model can miss is a departure from its own equations, and the bank
fit reads that.

## 5. A decision within the simulator's noise

The comparison is decided only if the transistors' decision is.  Two things keep it so.

1. **The cal deck's decision at fs_hot moved with the time step.**  The committed cal deck
   (1 ns step ceiling, gear, ngspice's trtol of 7) locked code 4 at fs_hot (its trial at code 3
   passed, run /tmp/h2/dev/cal_fs_hot, 197 s CPU), while the replica block on the control's
   measured edges failed code 3 and locked 5.  The control's own block with the replica and a
   trial at code 3 (`/tmp/h2/dev/w_fs_hot/ctl3*.sp`) decided it by the step: code 3 passed at
   1, 0.5 and 0.25 ns ceilings and failed at 0.1, 0.05 and 0.02 ns, and at 1 ns with trtol 1
   or reltol 1e-4.  So the converged answer is a failure, and code 5 is the transistors' code at
   fs_hot.  The bench runs the cal deck with `option trtol=1`, which gave code 5, a passing
   slack of 934 ps at code 4 and a failing trial 740 mV from its flip at code 3 (runs
   /tmp/h2/dev/calt_fs_hot, 308 s CPU, and /tmp/h2/m_fs_hot); reltol 1e-4 gave the same code at
   402 s.  The committed cal bench ran at trtol 7 until then, so its fs_hot code (4 in the
   control notes' run /tmp/s8/cal) was the step's, not the circuit's; the cal deck itself now
   runs at trtol 1 (write-path notes, failure 5), and the bench reads it as committed.
2. **Both sides print their margins.**  The transistors' margins are the cal deck's own
   (decision_pass_ps: the last replica cell's flip before its wordline falls, at the passing
   code; decision_fail_mv: how far the slowest cell stayed from its flip, at the code below);
   the model's are V_f - L(c) at the same two codes.  At ss_cold, where two runs of an earlier
   cal deck locked codes 1 and 2, code 0 now passes with 3818 ps of slack and the model's level
   lies 95.6 mV under the flip point (run /tmp/h2/m_ss_cold): the earlier spread came from the
   FSM's sampling race of the first control (write-path notes, failure 4), which the control's
   FCLK = !(CLK | RUN | DONE) removed (control notes, failure 8).  A margin under about 20 ps
   or 5 mV on either side at the deciding codes would again put the comparison within the
   noise, and the figures would have to be read before the row.  The narrowest of this
   section's runs is the model's failing trial at fs_hot, 20.7 mV over the flip point.

## 6. Failures met (symptom, cause, fix)

1. **The cal deck's code at fs_hot followed its step ceiling.**  Section 5, item 1.  Fix: the
   cal deck runs at trtol 1 (about 1.5 times its CPU time at fs_hot), and the bench reads it as
   committed.
2. **Many mismatched cells in one run gave a few repeated flip points.**  Eight bitcells on one
   swept bitline, with the header's mismatch switch set to 1 after it, flipped at only four
   distinct points (241.6 mV five times), and thirty-two cells at one (development deck
   /tmp/h2/dev/mc).  Cause: not found in the time; the kit's per-instance mismatch does not draw
   independently that way in ngspice.  Fix: one cell a run, as the flip bench does, on sixteen
   header copies that differ from the corner's only in the mismatch switch and the seed.
   A later check (/tmp/s9/mm, the seed-1 header of /tmp/h2/m_tt) found the kit's devices do
   draw independently in one run: four equal nfets at the top level, and two in each of three
   instances of one subcircuit, gave six different drain currents (248 to 452 nA at 0.6 V).
   So the repeated flip points more likely come from the swept bitline's step than from the
   draws; the sixteen-header method stands, and the cause stays open.
3. **A seed set after the header was ignored** ("Multiple 'option seed=val|random' found!",
   seeds 7 and 8 gave equal draws).  Fix: the seed is set in the header copies of failure 2.
4. **The cal deck's expected measure failures voided its run** ("Error: measure tf ... out of
   interval", the loop's end over FOOTR's edges).  Cause: the bench failed on any error line.
   Fix: a failed measure named in the same may_fail list as the cal bench's
   (`signoff/erdon.toml`) is let through; every other error line still fails the run.
5. **Icarus 13 refused the first model**: "unpacked array parameters are not supported yet"
   and "Overriding the default variable lifetime is not yet supported".  Fix: the rise per code
   is sixteen scalar parameters gathered by a function; the replica's variables are module
   variables.
6. **The one-read deck took 178 s and 2.5 GB at fs_hot.**  Cause: the set-up of about 2,000 kit
   device instances (each copies its model's bins).  Fix: the fifteen Q flops that no figure
   reads are their pins' capacitance (27 fF of clock, 21.7 fF on each Q): 153 s; the largest
   process of a whole run then held 1.9 GB.
7. **ff_hot: the model locked code 2, the transistors code 1** (the bench's first run at ff_hot,
   in the folder /tmp/h2/m_ff_hot that the run of section 3 later reused). The level was the
   plan's V_low, the low bitline's highest level while the wordline is high: 228.0 mV at code 0,
   9.3 mV above the flip point (218.6 mV), yet the replica block's cells flipped and the cal
   deck passed code 0. Cause: that highest level comes after the cells have flipped, from their
   own charge on the floating rail; it is not the level they were written from. The same replica
   decks with more measures (/tmp/h2/dev/lv) gave, at each corner's deciding codes, the window's
   mean level 180 mV at ff_hot code 0 (pass, 38 mV under the flip point) and 148 and 80 mV at
   fs_hot codes 3 (fail, 21 mV over) and 4 (pass, 47 mV under); the level at the window's middle
   decided the same, with 25 to 31 mV. Fix: the level is the window's mean.

8. **The first 1,000-die runs locked code 1 at every corner.**  Cause: each corner's folder
   was compiled from the parent folder, where tt's parameter file also lay, and Icarus took the
   include from there.  Fix: `make model-mc` compiles inside each corner's run folder with `-I .`.
9. **The same runs printed a code sigma of nan at fs_hot.**  Cause: `code * code` on the 3-bit
   code wrapped (25 became 1).  Fix: the sums take the code as a real.
10. **A failing Icarus bench exited 0.**  Cause: `$finish(1)` sets the message level, not the
   exit status.  Fix: the model's benches end a failure with `$fatal(1, ...)`, which exits 1.

## 7. Uses of the model beyond CI

Two make targets use the model where transistors cost too much.  `make model-mc` runs the
model's calibration over 1,000 dies a corner (`tb/erdon_model_mc_tb.sv`, Icarus): each die
draws the eight replica cells' flip points for both write directions from the corner's nominal
ones and the model's sigma (FLIP_SD, the sixteen-die figure of section 2), with a fixed seed,
resets the macro and records the locked code.  The TAP divider's, the bank's and the rail's
own mismatch stay at the corner's nominal values.  The following table gives the codes on the
parameters of the model bench's runs of section 3 (copied into /tmp/s9/mrun; 1,000 dies a
corner, seed 1, 0.95 s of CPU for all five).

| corner | sigma of the flip point | codes locked (dies) | mean, sigma | flagged | most cycles |
|---|---|---|---|---|---|
| tt | 17.7 mV | 1 (1,000) | 1.00, 0 | 0 | 6 |
| ss_cold | 17.9 mV | 1 (1,000) | 1.00, 0 | 0 | 6 |
| sf_cold | 18.2 mV | 1 (1,000) | 1.00, 0 | 0 | 6 |
| fs_hot | 18.0 mV | 5 (930), 6 (70) | 5.07, 0.26 | 0 | 17 |
| ff_hot | 17.5 mV | 1 (698), 2 (302) | 1.30, 0.46 | 0 | 9 |

Where code 0 passes with a wide margin (tt, ss_cold, sf_cold: 98 to 217 mV, section 3) no die
of the thousand moves.  At ff_hot code 0 passes the nominal die by 35.6 mV, about two sigma of
one cell, so the weakest of eight cells fails it on 30 % of the dies and they lock code 2; at
fs_hot 7 % of the dies lock code 6.  No die reaches code 7 or the flag: the guard code holds
over the thousand dies at every corner.  The per-cell draw needed the model's replica as eight
cells with their own offsets (`vf_off0`, `vf_off1`, zero unless a bench sets them); the model
bench's figures at the five corners are unchanged by it (code, cycles, access and margins
to the printed digits, the parameters of section 3 rerun in /tmp/s9/mt).

`make write-yield` (`blm/extrapolate.py`) takes a sign-off run's BLM samples and, for each
corner and write direction, extrapolates one bit's failing probability Phi(-mu/sigma) and the
256-bit macro's, but only where the normal-probability plot correlation of the sample reaches
the 95 % point of Gaussian samples of its size (0.993 for 200); elsewhere it prints no number.
Its figures on CI-5's 200-die samples are the following, from `python3 -m blm.extrapolate` on CI-5's blm folder.

| die | write | dies | mu/sigma | ppcc (95 % point) | log10 P(bit fails) | log10 P(macro fails) |
|---|---|---|---|---|---|---|
| ss_cold | 0 / 1 | 200 | 16.8 / 15.2 | 0.9956 / 0.9946 (0.993) | -63.0 / -51.5 | -60.6 / -49.1 |
| sf_cold | 0 / 1 | 200 | 23.2 / 20.9 | 0.9961 / 0.9947 | -118.9 / -96.1 | -116.5 / -93.7 |
| fs, 1.14 V, 0 C | 0 / 1 | 200 | 11.6 / 11.0 | 0.9941 / 0.9900 | -30.7 / none | -28.3 / none |
| fs, 1.14 V, 70 C | 0 / 1 | 50 | 10.3 / 10.5 | 0.990 / 0.992 (no point below 100 dies) | none | none |

Write 1 on the fs die at 0 C is not shown Gaussian at 200 dies (0.9900 against 0.993), so no
number stands for it; its mu/sigma of 11.0 is the row's figure, not a yield.  The extrapolated
figures assume the Gaussian tail holds many sigma out, which 200 dies cannot show.

