# ERDON design notes: the control's timing (read path, duty, assist order, power)
<!-- ------------------------------------------------------------------------------------------ -->
<!-- notes-ctl: failures met on the control, the decoder and the benches' pins, issue 6 items     -->
<!-- 1, 2, 3, 4 and 5 (review R9, R5, R7, R4); merged into the design notes by the lead           -->
<!-- ------------------------------------------------------------------------------------------ -->

Every figure names its run. "dev" is a development deck of the control, the decoder, column_core
and the 15 other columns' row-15 write paths, with DONE tied high and no replica or FSM
(`build/dev/mkdev.py`, run by `signoff sim build/dev/dev.toml dev --corner C -j 1 --out
/tmp/run-ctl/dev_C`); "pow" is the control alone with the array's loads, eight write-read pairs
(`build/dev/mkpow.py`, bench `pow`); "column" is the committed column bench (or its copy
`build/dev/col2.sp`, which only adds saved nodes), `signoff sim ... column --corner C -j 1`.
These development decks are not committed (build/); the scripts are small and can be.

## 1. The sequence as built

The following table gives the dev figures at three corners (ns after the CLK edge, an ideal clock
source, 20 fF on each Q).

| event | tt | ss_cold | fs_hot |
|---|---|---|---|
| RUN rises (flop) | 0.80 | 2.04 | 0.58 |
| PCHB off (read) | 1.43 | 3.74 | 0.97 |
| read wordline 50 %, row 15 | 1.87 | 4.19 | 1.31 |
| SAE 50 % | 2.43 | 5.26 | 1.67 |
| split at SAE | 586 mV | 721 mV | 402 mV |
| Q (toggling read) | 3.37 | 7.13 | 2.31 |
| write: BOOST rise / fall | 5.86 / 11.14 | 13.10 / 22.92 | 3.65 / 7.04 |
| write: wordline rise / fall | 7.56 / 10.36 | 15.50 / 20.72 | 4.89 / 6.59 |
| write: wordline at BOOST's fall | 0 mV | 0 mV | 0 mV |
| precharge back on (write) | 13.23 | 28.81 | 8.28 |

(The dev figures above predate attempt 1 of section 4 and the PCHB term of failure 5; the
column figures in section 3 are the current ones.)

## 2. Design failures (symptom, cause, fix)

1. **Read access 13.44 ns at ss_cold (column, first cut); CLK to PCHB 6.2 ns.** Cause: the chain
   started from CLK through four buf_1, an and2, the window and2, a nand2 and inv_4: fourteen
   kit-cell stages at about 0.44 ns each at ss, 1.14 V, 0 C; then the a22o, the decoder's six stages
   and SAE two half-units after the wordline. Fix: RUN, a flop set at CLK rising (its D is the
   operation, decoded before the edge); PCHB two stages after it; the read wordline straight from
   RUN_RD; the decoder's three wordline inverters replaced by one 2/4 um inverter; SAE from a copy of
   the decoder path (below). dev at ss_cold: 7.13 ns.
2. **The kit's cells are slow at ss_cold: SAE came 2.0 ns after the wordline, with 1.15 V of split.**
   dev at ss_cold, SAE through nand2_2 and inv_8 (and before that o21ai_2 and inv_8: 2.2 ns).
   Cause: at ss, 1.14 V, 0 C a loaded hd stage takes about 1 ns. Fix: the SAE gate and its driver
   hand-sized in the control (`ctl_sae`, a 10 um pull-up on ~160 fF), and the wordline enable too
   (`ctl_wlen`, two stages in place of the a32o's ~1.6 ns): SAE 1.05 ns after the wordline, 721 mV.
3. **A write after a read opened the new row's wordline for 0.5 ns; a read after a write came
   0.7 ns late.** dev at ss_cold (WL0 4.28/4.80 ns in a write; read wordline 5.13 against 4.40 ns).
   Cause: the read window was RUN & read type, and the read type was decoded from the registers
   after the edge, so it changed after RUN had risen. Fix: RUN_RD, a second flop whose D is
   EN & !WE & locked, cleared by the same tap: no decode after the clock on the read path.
4. **The chain restarted on CLK falling (review R9).** Fix: RUN is set at CLK rising and cleared by
   tap 15; every tap has a device that returns it to rest at once while RUN is low (`ctl_hodd`,
   `ctl_heven`), and every window is also gated by RUN, so no window can glitch as the taps return.
   The write's tail is chained on the signals themselves: BOOST falls only when tap 12 has fired
   and the wordline's copy has fallen, FOOT returns only after BOOST has fallen, WEN falls only
   after FOOT is on, precharge returns only after WEN has fallen. No clock phase enters the
   sequence. The replica's code is registered at CLK rising (it came live from the FSM, which
   moves it at CLK falling, inside a 40 % duty sequence at ss_cold).
5. **A read of row 15 flipped its cell in column 15 (column at ss_cold, one error).** The cell
   held q = 0, and q rose with the wordline to 1.14 V while BL stayed at VDD (col2 copy, node
   xdut.xcol15.xcol.xc15.q). Cause: with the clock through a kit buffer (review R4) every flop of
   the control switched later and PCHB rose slowly; the wordline opened while the precharge was
   still on (0.35 ns apart in dev already), so the cell read against a stiff VDD bitline. Fix: the
   read term of WLEN waits for PCHB itself (`ctl_wlen`, a NAND3 with PCHB), which also orders the
   wordline after the address decode. The next column run at ss_cold read the cell right.
6. **The CLK pin buffer slowed every flop.** With a clkbuf_4 driving the control's ~35 flops, the
   FSM's clock gate and the sixteen Q flops, CLK's edge took 1.4 ns at ss_cold and RUN_RD rose
   3.5 ns after the pin (col2 at ss_cold). Fix: clkbuf_16, the size of a clock tree's last stage
   for fifty flops (scripts/gen_bench.py).

7. **Every read of row 15 in the column bench left Q unchanged (17 errors at ss_cold), with a split
   of 690-1090 mV at SAE.** col2 copies at ss_cold (`/tmp/run-ctl/c4a_ss`, `c4b_ss`; the second with
   two more gates before SAE, same 17 errors). Cause: once the read wordline waited for PCHB
   (failure 5), it opened 3.5 ns after RUN, while its window still closed at tap 3 (4.2 ns after
   RUN at ss_cold): a wordline under 1 ns, and SAE, which falls with the wordline's copy, too short
   for the output latch. Fix: the read window ends at tap 5 (cells/control.spice, XOWL).
8. **At 40 % duty the FSM judged a replica trial before the trial's wordline had opened.** Found
   by reading the ss_cold column waveforms: the write wordline of the sequence closes 25 ns after
   the CLK edge (c3 copy at ss_cold, row 15 write), while CLK falls at 20 ns, and the FSM runs on
   CLK falling. Cause: the FSM's clock was CLK's own falling edge, a clock phase again (R9). Fix:
   FCLK = !(CLK | RUN | DONE): the FSM's edge comes at CLK falling or at the end of the sequence,
   whichever is later.
9. **The replica's boosted window outlasted the critical row's by 0.36 to 0.45 ns on the cold dies
   (row boost_window, 11.6 % at sf_cold in CI-4).** A copy of the cal deck at sf_cold that saves the
   windows' nodes (`/tmp/run-lead/bw/base.sp`): the write window w_wlw is 3.01 ns wide; the array's
   enable WLEN (`ctl_wlen`) narrows it to 2.90 ns and the decoder widens it to 3.05 ns on WL15, while
   the replica's enable, a kit and2_1, widened it to 3.46 ns and RWL was 3.41 ns. Cause: the and2's
   slow falling output, not the wordline's path. Fix: the replica's enable is the array's own gate
   (`ctl_wlen` with its read term held off) loaded like WLEN by a second decoder input. Cal deck
   after the fix (`signoff sim signoff/erdon.toml cal --corner C -j 2`, runs /tmp/run-bw/cal1 and
   cal2, about 150 s CPU a run): boost_window 2.1 % tt, 0.17 % ss_cold, 1.9 % sf_cold, 2.8 % fs_hot
   (4.2 % at 1.14 V), 7.2 % ff_hot; codes 1, 1, 1, 4 (5 at 1.14 V), 1; no flag; cycles excess 0.
   The replica's trial is now as short as the array's write, so the code it locks no longer
   understates the assist the array needs.
10. **The column at ff_hot read row 15 inverted in every column (15 errors up to 2815 ns, a
    190 mV split at the sense latch), while the same path alone read it right.** A copy of the
    column deck cut at 2820 ns (`/tmp/run-lead/ffn`): the isolated column path with a 0.01 ns
    step resolved the latch the right way. Cause: numerical, not the circuit: at reltol 3e-3
    the deck's 0.25 ns steps crossed the latch's regeneration (about 60 ps at ff_hot) in one
    step. The same cut deck with bypass off still gave 15 errors (764 s CPU); with reltol 1e-3,
    0 errors (714 s against 631 s, +13 %); with trtol 1, 0 errors (797 s). Fix: the generated
    decks (column, macro, reset) run at ngspice's default reltol 1e-3 (scripts/gen_bench.py).
11. **The column at sf_cold left Q15 at 1 on reads of row 15 (16 errors, 30 reads never
    crossed), with the early read clear of section 4 and without it.** Runs /tmp/s6/sf_cold and
    sf_cold_oldctl (column bench, reltol 1e-3, about 1,010 s CPU each); copies cut at 2125 ns
    that save column 15's sense nodes (/tmp/s6/sfd1, sfd3). At sf_cold the wordline's copy (slow
    pfet, 32 cells) rose about 2.3 ns after WLEN, after the read window's tap-5 end, so SAE, the
    copy AND RUN_RD, was a 1 ns runt that peaked at 0.96 V: the latch resolved, but its output
    was low for about 0.5 ns and the output SR latch did not flip. At reltol 3e-3 the same read
    happened to set Q: a marginal circuit that the numerics decided. Fix (`ctl_sae`): SAE is set
    by the copy's rise and held until RUN_RD falls, SB = !((TRK | SAE) & RD); the read's
    wordline ends on SAE instead of tap 5, so it is as long as the cell needs at every corner
    and the bitlines stop at the split the latch needs.
12. **Read access 11.06 ns at ss_cold through the drawn column, with every bit right.** Run
    /tmp/s7/col (column bench, the control of failure 11); a copy cut at 2095 ns that saves the
    control's nodes (/tmp/s7/cut_d0) gave, from the CLK pin's 50 % (0.68 ns after the source):
    RUN 2.46 ns, PCHB off 4.92 ns, WLEN 6.12 ns, the wordline's copy 7.73 ns, SAE 8.95 ns,
    Q 11.01 ns, with an 805 mV split at SAE. Cause: PCHB's inv_4 took 1.9 ns to lift the
    sixteen precharges (71 um of PMOS gate and the drawn trunk), and the read wordline waits for
    PCHB (failure 5). Tried in the same cut copy: a21oi_4 and inv_8 (PCHB 0.56 ns earlier);
    a21oi_4 and inv_16 (1.08 ns earlier, cut_w1); the RUN flops as dfrtp_4 (0.1 ns later: their
    delay is their own, not their load); a 20 um SAE driver (no gain: the copy's gate got
    slower by what the driver won); a wordline copy of 16 cells (0.37 ns earlier, but the split
    at fs_hot fell from 389 to 300 mV, cut_w2f, and the copy would fall before the wordline it
    stands for, review R5). Fix: a21oi_4 and inv_16 on PCHB alone (cells/control.spice, XOPC,
    XOPCB).
13. **Two macro-size runs beside five column runs were killed by the kernel (out of memory).**
    dmesg on this machine (23 GB): a column run holds 2.7 GB and a macro or reset run 3.7 GB
    (resident sizes from /usr/bin/time). Eight sign-off jobs at once can hold three macro-size
    and five column runs, 24.6 GB. Fix: the sign-off runs six jobs (Makefile, target signoff);
    at most 3 x 3.7 + 3 x 2.7 = 19.2 GB.

## 3. Figures on the column bench

The following table gives the column bench at ss_cold through this session (each run
`signoff sim ... --corner ss_cold -j 1`, run folder named; errors over the 1,024 checked bits).

| run | control | errors | cal | far bitline drop | power (column) |
|---|---|---|---|---|---|
| col_ss | RUN flops, one-inverter decoder, clkbuf_4 on CLK | 1 (row 15, col 15: the cell flipped, failure 5) | code 1, 5 cycles | 62.2 mV | - |
| c3_ss_cold (col2 copy) | + WLEN waits for PCHB, half-unit of attempt 1b | 17 (every row-15 read, failure 7) | code 1, 4 cycles | 61.1 mV | 41.0 uW |
| c3_fs_hot (col2 copy) | the same, fs_hot | 1 (rows 74, 75 col 15 untimed) | code 7, flag (R1) | 110.7 mV | 74.0 uW |
| c4a_ss (col2 copy) | + clkbuf_16 on CLK | 17 | code 2, 7 cycles | 62.2 mV | 56.9 uW |
| c4b_ss (col2 copy) | + two gates before SAE | 17 | code 2, 7 cycles | 62.6 mV | 57.2 uW |
| c5_ss, duty 0.5 | read window to tap 5, FSM clock after the sequence | 12 (rows 0, 2, 4 and 15 of col 15) | code 1, 6 cycles | 60.7 mV | 41.5 uW |
| c5_ss, duty 0.4 | the same, 40 % duty | 3 (rows 2, 4, 6 of col 15) | code 1, 6 cycles, no flag | 61.9 mV | 41.8 uW |

Those runs used the first cut's 2 ns step ceiling, coarse against this control's one gate
delay of margin between PCHB, the wordline and SAE. With a 0.25 ns ceiling (run c6_ss, duty
0.5 and 0.4) the bench at ss_cold passed, with 9.90 ns of access on the schematic column; the
column deck has run with that ceiling since (scripts/gen_bench.py, tmax), and at reltol 1e-3
since failure 10.

The following table gives the column bench through the drawn column at the five corners with
the later controls (`signoff sim signoff/erdon.toml column --corner C`, each run one ngspice
thread; errors over the 1,024 checked bits; CPU time from /usr/bin/time).

| run | control | corner | errors | access | far bitline drop | cal | column power | CPU |
|---|---|---|---|---|---|---|---|---|
| /tmp/s6 | early read clear (section 4, attempt 2) | sf_cold | 16 (failure 11) | - | - | code 1 | - | 1001 s |
| /tmp/s7/col | SAE held (failure 11) | sf_cold | 0 | 10.23 ns | 85.3 mV | code 1, 6 cycles | 38.2 uW | 1203 s |
| | | ss_cold | 0 | 11.06 ns (failure 12) | 51.2 mV | code 1, 6 cycles | 40.0 uW | 1172 s |
| | | tt | 0 | 4.98 ns | 53.7 mV | code 1, 6 cycles | 47.2 uW | 1198 s |
| | | fs_hot | 0 | 3.28 ns | 47.5 mV | code 4, 12 cycles | 75.1 uW | 1299 s |
| | | ff_hot | 0 | 2.64 ns | 66.8 mV | code 1, 6 cycles | 74.3 uW | 1272 s |
| /tmp/s7/col2 | + PCHB on inv_16 (failure 12) | sf_cold | 0 | 8.80 ns | 85.7 mV | code 1, 6 cycles | 39.0 uW | 1069 s |
| | | ss_cold | 0 | 9.74 ns | 50.2 mV | code 1, 6 cycles | 41.0 uW | 1047 s |
| | | tt | 0 | 4.60 ns | 53.6 mV | code 1, 6 cycles | 48.4 uW | 1068 s |
| | | fs_hot | 0 | 3.11 ns | 48.1 mV | code 4, 12 cycles | 77.5 uW | 1149 s |
| | | ff_hot | 0 | 2.47 ns | 66.3 mV | code 1, 6 cycles | 77.3 uW | 1144 s |
| /tmp/s8/col | + data and replica registers' clocks gated (section 4, attempt 4) | sf_cold | 0 | 8.85 ns | 85.6 mV | code 1, 6 cycles | 37.9 uW | 982 s |
| | | ss_cold | 0 | 9.71 ns | 51.2 mV | code 1, 6 cycles | 39.7 uW | 957 s |
| | | tt | 0 | 4.53 ns | 53.5 mV | code 1, 6 cycles | 47.5 uW | 1061 s |
| | | fs_hot | 0 | 3.10 ns | 47.7 mV | code 4, 12 cycles | 77.4 uW | 1085 s |
| | | ff_hot | 0 | 2.44 ns | 66.2 mV | code 1, 6 cycles | 76.2 uW | 1082 s |
| | | ss_cold, duty 0.4 | 0 | 9.71 ns | 50.7 mV | code 1, 6 cycles | 39.8 uW | 985 s |
| | | sf_cold, duty 0.4 | 0 | 8.84 ns | 85.4 mV | code 1, 6 cycles | 37.9 uW | 1034 s |
| | | sf_cold, duty 0.6 | 0 | 8.85 ns | 85.2 mV | code 1, 7 cycles | 38.3 uW | 1047 s |

The seventh cycle at 60 % duty is the bench's count, not the FSM's: the bench counts whole
cycles from reset to DONE, and DONE follows CLK's fall, 5 ns later at 60 % duty. The cal bench
at the same control (/tmp/s8/cal, 50 % duty) printed cycles_excess 0, code 1 and no flag at tt,
ss_cold, sf_cold and ff_hot and code 4 at fs_hot, with tap_err 1.9-4.2 mV and boost_window
0.28-5.7 % (sf_cold the widest), 106-160 s CPU a run. The reset bench at tt (/tmp/s8/rst):
0 torn bits, 0 errors, recalibrated, 862 s CPU.

At ss_cold every read of /tmp/s7/col2 lay between 9.65 and 9.74 ns; the last 2 ns of each is
the sense amplifier's latch, its SR latch and the Q driver into the bench's flop and 20 fF
(SAE to Q 2.04 ns), which are drawn in the column and were left as drawn.

## 4. Power (review R7): recorded attempts

The plan budgets 30 uW (the locked limit is 60 uW); the first cut's macro drew 52.6 uW at tt
(README, CI-3). The control alone with its array loads, alternating write and read at 20 MHz,
tt (pow):

| attempt | change | control power | half-unit tt / ss_cold / fs_hot |
|---|---|---|---|
| 0 | this control, the first cut's half-unit (0.84/1.68 inverter, 7 kohm, 28 fF MIM) | 37.0 uW | 0.724 / 1.40 (dev) / 0.45 ns |
| 1 | half-unit inverter 0.42/0.84, res_high_po 0.5 x 26 um, MIM 2 x 2 um | 27.4 uW | 0.652 ns (tt) |
| 1b | the same with 0.5 x 29 um (adopted) | 27.4 uW | 0.688 / 1.387 / 0.454 ns |

Attempt 1b keeps the half-unit at every corner within 5 % and saves 9.6 uW of the control's
37 uW. What is left in the control: the sixteen columns' PCHB, WEN and SAE lines (~270 fF), the
wordline copy (~140 fF a cycle, the price of R5 and R3), and ~35 clocked flops.

The later attempts were judged on the macro bench at tt (`power_uw`, alternating write and read
from 1620 to 4820 ns; the bench's pin buffers and Q flops on their own supply), against the
locked limit of 60 uW and the plan's 30 uW. The following table gives them in order.

| attempt | change | macro power at tt | run |
|---|---|---|---|
| 2 | a read clears RUN at tap 8, not 15 (taps 9 to 15 idle in a read) | 60.37 uW | /tmp/s6 macro tt |
| 3 | the read wordline ends on SAE; SAE held until RUN_RD falls (failure 11) | 60.19 uW | /tmp/s7/mac |
| 3b | + PCHB on a21oi_4 and inv_16 (failure 12) | 61.25 uW (1620-2420 ns) | /tmp/s7/pw1 |
| 4 | + the data registers' clock gated by WE; the replica's six registers' clock stopped at lock | 59.88 uW (errors 0, access 4.57 ns, 1901 s CPU) | /tmp/s8/mac |

A copy of attempt 3b with a zero-volt source in each block's supply (/tmp/s7/pw2, 1620 to
2420 ns) split the 61.3 uW as follows: control 28.4 uW (RC chain and its rest 6.3, the 33
registers 7.0, RUN flops 1.6, PCHB 3.6, wordline enable and its copy 4.3, SAE 2.9, the write's
tail 1.5, windows 0.7, the rest 0.5), the fifteen schematic columns 24.3 uW (1.6 uW each),
the drawn column 15 with the bank 4.8 uW, the decoder 3.7 uW, the FSM and the replica under
0.01 uW. So a register costs about 0.21 uW at 20 MHz and 1.2 V, which attempt 4 acts on. The
plan's 30 uW is below what the columns and the decoder alone draw (32.8 uW): out of reach
without a smaller array swing or a lower clock, which the specification fixes.

Attempt 4 meets the locked 60 uW with 0.12 uW (0.2 %) to spare: a thin margin, which any
later addition to the control must pay for. Attempt 3b's PCHB driver, which the read access
needs, cost about 1.1 uW (the column bench at tt went from 47.2 to 48.4 uW).

The chained head (failure 21) paid for itself as follows, on the column bench at tt
(`signoff sim signoff/erdon.toml column --corner tt --at duty=0.5 --at vdd=1.2 -j 1`,
2026-12-26, runs /tmp/s15/me/col_*_tt; the column deck's power_uw, which is not the macro's).

| control | column power at tt | run |
|---|---|---|
| the landed control (CI-8's) | 47.107 uW | col_base_tt |
| head chained, WEN from tap 1 | 49.059 uW | col_c5_tt |
| head chained, WEN from tap 2 (attempt of failure 21, d) | 48.965 uW | col_c6_tt |
| + a write's RUN cleared on tap 12, taps 13 to 15 gone | 47.028 uW | col_c7_tt |

A write-energy split on the blm bench's timing deck at tt (the supply's charge over each write,
dev decks p_base, p_c6 and p_c6nodrn): the landed control 2.242 pC, the chained head 2.299 pC,
of which ctl_drain 0.022 pC; the rest of the 1.9 uW came from the hand-sized window gates'
crowbar on the taps' RC ramps and from taps 13 to 15, which the chained tail had made idle.
The FSM's clock then waits for RWEN as well as RUN: with RUN cleared on tap 12 alone, ss_cold
at 40 % duty locked code 6 in 16 cycles (run /tmp/s15/me/col_c7_ss40), the FSM judging a
trial before the replica's write had ended; with RWEN, code 1 in 6 cycles at 40 % and 60 %
duty, 0 errors, access 9.725 and 9.704 ns (runs col_c8_ss40, col_c8_ss60).

## 5. Run times

The following table gives the CPU time of one run of each bench on this control (user time
from /usr/bin/time, one ngspice thread a run, up to six runs at once on the 8 cores), with its
peak resident memory.

| bench | corner | CPU time | memory | run |
|---|---|---|---|---|
| column (drawn column 15) | five corners and three duty runs | 957-1085 s | 2.7 GB | /tmp/s8/col |
| macro | tt | 1901 s | 3.7 GB | /tmp/s8/mac |
| reset | tt | 862 s | 3.7 GB | /tmp/s8/rst |
| cal | eight corner and supply runs | 106-160 s | 1.5 GB | /tmp/s8/cal |
| column cut at 2095 ns (diagnosis) | ss_cold, fs_hot | 448-662 s | 2.7 GB | /tmp/s7/cut_* |
| blm: a corner's timing run (control, decoder, replica, row 15) | ss_cold | 145 s | 2.1 GB | /tmp/s10/pd |
| blm: one die (replica 5 s a code, row 3 s, flip 0.3 s) | ss_cold | 11 s | 0.32 GB | /tmp/s10/pd |
| blm, die_control = 1: the die's own sequence deck | tt, fs 1.14 V 0 C | about 150 s | 2.2 GB | /tmp/s10/C1, C2 |
| macro_read (whole macro, 24 cycles, trtol 1) | ss_cold | 780-900 s beside five other runs | 3.8 GB (4.3 GB as a plain ngspice run) | /tmp/s16/base, C, r_F |
| inputs (the control alone, 4.2 us) | five corners | about 25 CPU-min a corner beside CI | 1.1 GB | /tmp/s16/inp4 |
| column, on 2026-12-27 (failure 26: the machine at about half speed) | tt, on the landed commit | 1,764 s beside five other runs | 2.1 GB | /tmp/s17/r_* |
| duty (the column's device, twelve accesses), the same day | ss_cold, 40 % and 60 % | 443 s a run beside five other runs | 2.1 GB | /tmp/s17/duty |

Since failure 19's copies and the pattern four cycles earlier (2026-12-25, evening) the column
bench takes 710 to 830 CPU-s a run at 2.1 GB (runs /tmp/s14/hB/n3_col_*, n4_col_ss: ss_cold 947
-> 742 s side by side with its old deck) and the reset bench about 795 s (58 cycles, from 67;
878 -> 795 s side by side); the macro is unchanged (about 1,930 s).  Every figure held but the
far bitline at sf_cold, 62.3 -> 63.4 mV, within the decks' own step noise: ceilings of 0.24 and
0.26 ns moved the read access by -38 and -72 ps, the high bitline's minimum by up to 6 mV and
the power by about 0.4 uW.  Of the column deck's steps 77 % sit at the 0.25 ns ceiling, and the
figures follow it (a short deck at ss_cold: access 9.918, 9.699, 9.513 and 9.394 ns at 0.5,
0.25, 0.125 and 0.0625 ns; 9.389 ns at trtol 1, at 1.7 times the CPU; abstol 1e-10 and vntol
1e-5 changed neither figure nor CPU much), so the ceiling stays where every sign-off figure was
taken.

At reltol 1e-3 (failure 10) the column bench takes about 1,000 s a corner, against 8 to 11
minutes a corner in CI-3 at 3e-3 (README, Results); the sign-off's wall time follows its longest runs, the macro's two (tt and 1.0 V).

## 6. Crossing corners (review R3)

`make crossings` ran the column, cal and nbl benches once at each corner of the crossings
configuration (run build/crossings of 2026-12-25, the drawn column extracted; the cal runs were
rerun as /tmp/s9/xcal after the configuration's cal bench was given the sign-off's end-of-loop
measures, `may_fail`: the first run read every figure but the tool refused the runs because the
loop's last measure found no further RWL edge, failure 14). The following table gives the
figures; each is a project figure, none a locked limit.

| corner | column errors | read access | far_bl | cal cycles, code, flag | tap_err, tap_step | boost_window | rail, code 7 | disturbed cells |
|---|---|---|---|---|---|---|---|---|
| ss_lrc_cold (ss, low R and C, 1.14 V, 0 C) | 0 | 9.705 ns | 66.4 mV | 6, 1, 0 | 2.07, 0.92 mV | 4.17 % | -188.2 mV | 0 |
| ss_lrc_hot (ss, low R and C, 1.14 V, 70 C) | 0 | 6.696 ns | 47.7 mV | 6, 1, 0 | 2.71, 1.34 mV | 2.10 % | -186.2 mV | 0 |
| ff_lrc_cold (ff, low R and C, 1.32 V, 0 C) | 0 | 2.637 ns | 67.7 mV | 6, 1, 0 | 3.48, 0.95 mV | 0.33 % | -222.4 mV | 0 |
| fs_hot_lv (fs, 1.14 V, 70 C) | 0 | 5.018 ns | 38.0 mV | 14, 5, 0 | 3.49, 1.38 mV | 0.81 % | -184.9 mV | 0 |
| sf_hot_lv (sf, 1.14 V, 70 C) | 0 | 5.365 ns | 62.9 mV | 6, 1, 0 | 1.04, 1.31 mV | 0.71 % | -191.1 mV | 0 |

Every figure meets the limit its row has at the sign-off's corners (errors 0, access at most
10 ns, far_bl at most 100 mV, cycles_excess 0 and no flag, TAP within 5 mV, windows within
10 %, the rail above -250 mV, no disturbed cell). The plates' lag after the wordline's fall
stayed between 0.85 and 4.28 ns (ss_lrc_cold the longest), so no plate rose with a wordline open.
The read access at ss_lrc_cold equals ss_cold's (9.71 ns, /tmp/s8/col, high R and C) to 5 ps:
SAE is set by the wordline's copy and PCHB and WLEN by the sequence's own signals (section 1),
so the chain's resistors and capacitors do not enter the read path. fs_hot_lv locks code 5, one
above fs_hot at 1.32 V (code 4), and keeps two guard codes.

CPU time: 5,917 s user for the fifteen runs of build/crossings (the five column runs about
1,000 s each, 2.7 GB each, eight at once), 559 s for the five cal runs of /tmp/s9/xcal.

Failure 14 (crossings configuration). Symptom: every cal run of the first `make crossings` was
"not measured", though each printed its figures. Cause: the crossings configuration listed only
`tf` as a measure allowed to find nothing, while the cal deck's loops over RWL's edges end on
the first edge not found (`tr`, and `tx`, `td` for a cell that does not flip). Fix: the same
`may_fail` list as the sign-off's configuration.

## 7. Sense margin over dies (issue item 11, review F5)

`make sense` runs `benches/sense.py` through `margins/sense.toml` at ss_cold and sf_cold.  It
takes the control's read edges from one run of the control on the array's loads at the corner
(the model bench's deck), then runs 200 dies, one ngspice run each with the header's mismatch
on and seeds 1 to 200: the drawn column 15 (extracted) reads row 15 on those edges, and the same
run then holds SAE high, ties the latch nodes through a swept source and finds the latch's
metastable differential, its own offset.  Room is the split on the latch nodes at SAE's 50 %
point less the offset's size.  The following table gives the figures (row sense_margin: room's
mean over sigma at least 6).

| corner | run | split on sa/sab at SAE | offset | room (min) | room mu/sigma | wrong reads | CPU |
|---|---|---|---|---|---|---|---|
| ss_cold | /tmp/s9/sense/ss | 147.9 mV, sigma 7.1 | 0.4 mV, sigma 12.8 | 137.9 mV, sigma 11.0 (101.1) | 12.6 | 0 | 1,630 s |
| sf_cold | /tmp/s9/sense/sf | 124.9 mV, sigma 7.0 | 0.4 mV, sigma 12.8 | 114.9 mV, sigma 10.9 (78.8) | 10.6 | 0 | 1,841 s |

The split the latch sees is a quarter of the bitlines' (570 mV at ss_cold on the same dies):
the isolation PMOS, whose gate is SAE, stop passing the falling side once SAE is a threshold
below it, so at SAE's 50 % point sab sits near 1.0 V while BLB is at 0.57 V.  The room is still
ten to twelve sigma of its spread; sf_cold, the read-worst die, has the smaller split.  The
offset is static (the metastable point with the tail on), so it leaves out the isolation
devices' charge injection and SAE's slope; the reads themselves, with every die's own
mismatch, all resolved right.

A run of twenty dies as twenty copies of the column in one ngspice run (the kit's draws are
independent within a run, design notes of the model) took longer than twenty single runs: its
sweep, with twenty latches tied at once, needed gmin stepping (stopped after 5.7 CPU-min).  At
about 27 CPU-min a corner under CI's load the bench stays outside CI, and its row is not
judged by the sign-off; the runs above are its record.

## 8. BLM on the control's own lines (review R2), drift (review F5)

The blm bench (`benches/blm.py`) no longer draws its windows from a half-unit table.  For each
corner of a sign-off run it first runs the sequence deck once on the corner's nominal die: the
control's transistors, the row decoder, the replica column and row 15 of the sixteen columns,
at 20 MHz, with the FSM's outputs as sources (a preset, trial 0 and trial 1, CAL_DONE, a write
of 0 and a write of 1).  The control's nine lines to the replica and six to the array are
written out whole, thinned to 2 mV (a swinging door, tested in `tests/test_blm.py`), and every
die of the corner replays them: its replica, one deck a code, and its row write, the two writes
back to back with 8 ns of precharge between.  So every die sees the control's edges, slopes and
order at its corner (the tail chained on BOOST and the wordline's copy, review R5), and no
figure passes between benches.  The die's own control (its mismatch) enters only outside CI,
through `make blm-die` (`margins/blm_die.toml`); the drift rows run through `make drift`
(`margins/drift.toml`).

Failures met on the way (symptom, cause, fix):

15. **The control inside every die's run cost 184 CPU-s and 2.2 GB a die.**  A first deck put
    the control, the decoder, the replica and the sixteen columns in each die's run (run
    /tmp/s10/p1, ss_cold).  Cause: about 2,500 kit device instances, each with its own copy of
    the model bins; ngspice's set-up grows with the square of the count (82 s of it went to
    set-up alone, 55 % of the profile in `strncmp`, a name search).  Over the 650 dies of CI that
    is 33 CPU-hours.  Fix: the control runs once a corner on the nominal die and every die
    replays its lines; the other fifteen columns of the row are one copy with m = 15 (the mean's
    mismatch; column 15 keeps its own cells), which took the row deck from 12 to 3 CPU-s and the
    corner's timing run from about 300 to 145 CPU-s (ss_cold, /tmp/s10/pd).
16. **At sf_cold V_low was +102 mV on the control's lines, against about 0 on the ideal windows.**
    Run /tmp/s10/A1 (before the fix): at sf_cold FOOT fell at 277.4 ns and WEN rose at 278.0 ns,
    so the write drivers emptied the bitlines into a rail that already floated; the rail sat at
    +65 mV when the wordline rose.  The windows ask for WEN at tap 1 and FOOT off at tap 4, three
    half-units apart, but WEN's rise runs through the slow PMOS of a NOR3 and a buffer, while
    FOOT's fall is an NMOS edge: on the sf die (slow PMOS) the order reversed.  At ss_cold WEN
    led by 1.4 ns and V_low was 28 mV.  Fix: FOOT goes off only once WEN is high (a21oi of tap
    4's window and WEN, or BOOST; the same on the replica's FOOTR with RWEN), as the tail was
    already chained; V_low 22.7 mV at sf_cold and ss_cold (/tmp/s10/V_blm).
17. **The drift and die-control runs also ran combinations nobody asked for** (ss_cold at
    1.32 V/70 C calibration with die_control = 1; tt at 1.14 V, 0 C).  Cause: `signoff sim`
    crosses the command line's `at` with every `at` of the bench's rows, whatever corners
    those rows name, and the first margins configuration held both kinds of row beside the
    sign-off's own fs rows.  Fix: one configuration a kind of row (margins/drift.toml,
    margins/blm_die.toml), and make targets that name every `at` value; the extra runs of
    /tmp/s10/B, C1 and C2 were stopped and none of their figures is used.

18. **The blm bench took about 118 CPU-min of CI (650 dies), 15 to 23 CPU-s a die at fs.**  Runs
    /tmp/s14/hA/runs/b_* (`signoff sim signoff/erdon.toml blm --corner C --at vdd=V --at temp=T
    --samples 10 or 20 -j 1`, 2026-12-25): an fs die at 1.14 V tried codes 0 to 3 or 4 (0 C) and
    0 to 5 or 6 (70 C) from code 0, each code a separate ngspice run with its own set-up, each run
    in full.  Of a replica deck's 2,447 timepoints about 2,100 come from the step ngspice cuts after
    each of the 466 breakpoints of the replayed lines, so the transient, not the set-up, is most
    of a die's cost.  Fix: one ngspice run a die for all its replica codes (the code lines changed
    with `alter` between transients; a code run after another in one process gives the separate
    deck's measures to every printed digit); the search starts at the code the corner's nominal
    die passes (found once a corner under the timing run's lock) and steps to the boundary,
    simulating both sides of it on every die (it assumes a pass at c means a pass at c + 1; on 40
    fs dies the codes equal the search from 0); a code expected to fail runs to trial 0's
    sampling edge first; device bypass in the replica and row decks.  After (runs
    /tmp/s14/hA/runs/a_*, the same seeds): the same code on all 60 dies, V_flip equal, V_low
    0.03 to 0.19 mV lower (the bypass).  Replaying the lines as behavioural `pwl(time)` sources
    (no breakpoints) halved the replica's time but moved its levels by 1 to 5 mV, enough to move a
    die near a boundary to another code: not used.

19. **The column bench's far bitline at sf_cold rose from 62.3 to 66.9 mV once the other fifteen
    columns were two copies with m** (run /tmp/s14/hB/n2_col_sf, 2026-12-25).  Cause: a copy's
    n write drivers hung on one data register, whose rising output then came 1.2 ns later at
    sf_cold.  Fix: one write driver of each copy stays whole on its register and the other n - 1
    take an ideal copy of that register's output; the register's edges match the old deck within
    1 ps and the far bitline is 63.4 mV (run n3_col_sf).  The copies took the deck from 4,039 to
    3,295 kit device instances and 2.74 to 2.11 GB a run.
20. **ci8's macro at 1.0 V was killed by the kernel's out-of-memory killer** (2026-12-26, 01:29):
    two 3.7 GB macro runs of a development bench beside the sign-off's own runs outgrew the
    23 GB.  Nothing in the project changed; the run was repeated alone (README, results).  Two
    macro-sized runs beside a sign-off at six jobs do not fit this machine.

21. **The head of the write left the rail 8 to 16 mV above VSS when the plates fell (review D2).**
    Runs /tmp/s15/me/b0_C and their timing decks with the rail and the taps saved (dev decks of
    the blm bench's timing run, 2026-12-26; ns after CLK, write 0).  At sf_cold tap 1 fired at
    2.93 ns, the kit NOR3 of WEN's window rose at 5.52 ns and WEN at 7.90 ns (a21bo and buf_4):
    the kit's gates have high-threshold PMOS, and fed by an RC tap on the slow-PMOS die at 0 C
    each rising edge took 1.5 to 2.6 ns.  The bitlines fell at 8.96 ns, the rail peaked at
    67 mV, and FOOT fell at 9.39 ns with the rail at 20 mV (36 mV in write 1); the footer's gate
    followed 0.5 ns later at 8 to 11 mV, and the rail kept +7 to +10 mV into the boost.  At
    ss_cold (FOOT 0.5 ns after the bitlines fell) 25 mV at FOOT and 15 mV at the boost; at fs,
    1.14 V, 70 C 18 and 10 mV (the rail's time constant there is about 0.5 ns: a 16 um footer
    into 4.5 pF at the slow nfet, hot).  Fix, in four recorded steps:
    (a) FOOT off on tap 4 and WEN delayed by an RC half-unit, BOOST after FOOT, the write
    wordline after BOOST, on the kit gates (run /tmp/s15/me/dev c1): at sf_cold BOOST's window
    (P(5,12), a kit NOR3) closed before FOOT fell, so neither BOOST nor the wordline rose and
    row 15 was not written; at fs, 1.14 V, 70 C the half-unit (0.6 ns) left 14.7 mV at FOOT.
    (b) The delay as ctl_drain, a 0.42 / 2 um NMOS discharging a MIM, which follows the footer's
    NMOS (c2): the same closed window at fs.
    (c) The head's gates hand-sized with regular-threshold PMOS (ctl_nor3, ctl_wen, ctl_foot,
    ctl_boost), WEN from tap 1 (c4, c5): the rail at FOOT 0.02 to 1.4 mV at every corner, but
    WEN now rose before the data: the replica's RD (a kit or2_1 on eight drivers) fell 1.1 ns
    after RWEN at sf_cold, the replica's trial 0 drove the wrong bitline first and its rail held
    that charge when FOOTR fell, so the replica certified 17 mV more than the array got
    (vlow_gap0 +17.15 mV, run /tmp/s15/me/c5/sf_cold).
    (d) WEN's window from tap 2 (ctl_win2) and RD in a hand OR2 (ctl_or2) (c6): RD leads RWEN and
    DR15 leads WEN at every corner, and the head's figures are those of section 9.
22. **The blm bench's timing deck moved the array's data 4.8 ns after its clock at sf_cold.**
    The other fifteen columns' write drivers (one copy with m = 15) hung on DR15, so one kit
    flop drove sixteen drivers (about 56 fF): DR15 settled 5.87 ns after CLK at sf_cold, against
    3.33 ns with one driver (runs /tmp/s15/me/dev c4b_sf and /tmp/s15/me/c5/sf_cold).  The
    deck's late data hid the race of (c) above on the array.  Fix: the copy's data is an ideal
    copy of DR15 (as the column bench's copies, failure 19).
23. **The blm bench's flip cell drew replica cell 0's mismatch.**  The flip deck's cell is its
    first device, as replica cell 0 is the replica deck's, and both ran on the sample's seed, so
    the array cell's V_flip was replica cell 0's: a die whose replica needed a higher code also
    had the weaker array cell, and the code followed the cell it was judged on (found by the RTN
    work: on 100 fs dies calibrated at 1.32 V, 0 C, the dies at code 3 had V_flip 154.6 / 151.1 mV
    against 142.1 / 143.2 mV at code 4; design notes of the RTN guardband).  BLM's sigma read low
    (about 14.2 against 16.6 mV at fs, 1.14 V, 0 C).  Fix: the flip deck runs on the sample's seed
    plus 500009, an independent draw; the figures of section 9 and of CI from then on are on it.

The following table gives V_low before (the ideal windows of the first bench) and after (the
control's replayed lines, with the fix of failure 16), write 0, mean over the dies.

| corner | before | run | after | run |
|---|---|---|---|---|
| tt | 15.8 mV (20 dies) | /tmp/s10/O1 (the bench at commit 22cf250) | 33.2 mV (6 dies) | /tmp/s10/C1 |
| ss_cold | 5.9 mV (200 dies) | CI-5 | 22.7 mV (6 dies) | /tmp/s10/V_blm |
| sf_cold | about 0 (CI-5's BLM 338.5 mV on V_flip) | CI-5 | 22.7 mV (6 dies) | /tmp/s10/V_blm |
| fs, 1.14 V, 0 C | -23.3 mV (200 dies) | CI-5 | -20.8 mV (20 dies, before failure 16's fix) | /tmp/s10/A2 |

On the control's own lines V_low is 7 to 23 mV higher than on the ideal windows; which edge
of the replayed lines accounts for it was not taken apart.  At fs the locked code is higher (3
or 4) and the low bitline stays below ground through the window.  Every die's BLM stays far above zero: at
ss_cold 210 mV mean, 10.9 mean over sigma over six dies (/tmp/s10/V_blm); the CI run of the
200 dies is the record (README, Results).

The die's own control (`make blm-die`; runs /tmp/s10/C1 at tt and /tmp/s10/C2 at fs, 1.14 V,
0 C, six dies each, with the command-line `at` of the first form, die_control = 1 alone at tt)
runs the sequence deck once more on each die, with the die's mismatch in the control, at the
code the replay locked.  The following table gives the shift of V_low against the replayed
lines on the same die and the BLM that results.

| corner | dies | V_low shift, write 0 | write 1 | worst BLM, own control | rows blm_die_* (at least 0) |
|---|---|---|---|---|---|
| tt | 6 | -2.3 to +3.2 mV (sigma 2.1) | -2.3 to +1.9 mV | 152.6 mV | met |
| fs, 1.14 V, 0 C | 6 | -3.5 to +9.6 mV (sigma 5.4) | -4.0 to +9.3 mV | 116.9 mV | met |

The control's own mismatch moves V_low by a few mV against a BLM sigma of 12 to 16 mV, so the
locked rows' 200 dies on the corner's nominal control lose little.

Drift (review F5 and D5; `make drift`, one `signoff sim margins/drift/NAME.toml blm --corner
ss_cold,fs_hot --at vdd=V --at temp=T --at cal_vdd=CV --at cal_temp=CT --samples 50` a direction,
run on 2026-12-25 as /tmp/s14/drift/NAME; cold_hot, supply, hot_cold and the first 27 fs dies
of hot_high ran on the bench before its search of the locked code (failure 18), the other 73 dies
of hot_high on the searched bench, which gives the same codes and V_low within 0.2 mV on the 60
dies compared): each die's replica calibrates on the control's
lines at the calibration's supply and temperature, and its row is written at the write's, with the
locked code.  The first measurement (run /tmp/s10/B, the first direction only) held the worse
direction of each die to the limit; the rows now hold each write direction on its own, as the
locked rows do (the lower of two is not Gaussian, blm/extract.py).  The following table gives the
four directions, 50 dies a corner, write 0 and write 1.

| direction (calibration -> write) | corner | codes locked | BLM write 0: mean, sigma, mean/sigma | write 1 | lowest die | rows |
|---|---|---|---|---|---|---|
| 1.32 V, 70 C -> 1.14 V, 0 C (hot_high) | ss | 1 (49), 2 (1) | 224.4, 15.2, 14.7 | 222.7, 15.4, 14.5 | 176.7 mV | met |
| | fs | 5 (6), 6 (44) | 193.8, 15.2, 12.7 | 192.9, 14.6, 13.2 | 151.3 mV | met |
| 1.14 V, 0 C -> 1.14 V, 70 C (cold_hot) | ss | 1 (50) | 163.6, 16.2, 10.1 | 163.4, 15.5, 10.5 | 115.7 mV | met |
| | fs | 3 (13), 4 (37) | 108.8, 16.2, **6.72** | 108.0, 17.0, **6.35** | 67.4 mV | met |
| 1.32 V, 0 C -> 1.14 V, 0 C (supply) | ss | 1 (50) | 223.8, 15.9, 14.1 | 222.1, 15.7, 14.2 | 176.7 mV | met |
| | fs | 3 (49), 4 (1) | 156.8, 15.2, 10.4 | 156.4, 14.6, 10.7 | 111.6 mV | met |
| 1.14 V, 70 C -> 1.14 V, 0 C (hot_cold) | ss | 1 (43), 2 (7) | 227.5, 16.5, 13.8 | 225.9, 14.2, 16.0 | 192.4 mV | met |
| | fs | 6 (33), 7 (17) | 199.0, 14.9, 13.3 | 198.2, 14.1, 14.0 | 162.9 mV | met |

On the fs dies the replica locks about three codes more at 70 C than at 0 C (3 or 4 at 1.14 V,
0 C; 6 or 7 at 1.14 V, 70 C, a pass at 6 locking 7 with no flag), so every direction that
calibrates hot or at the high supply leaves more assist than the die's own calibration, and the
one that calibrates cold and writes hot leaves the least: the fs dies written at 70 C with their
cold code keep mean over sigma 6.72 and 6.35, against 9.7 and 10.2 with their own hot code (the
blm_fs_hot rows, CI-6).  Every direction holds 6, the cold-to-hot one by 0.35 on 50 dies, whose
mean over sigma is uncertain by about 0.65 (one standard error): that direction is the first to
watch, and the datasheet (section 5) states the recalibration that restores the hot code.  At ss
the codes barely move (1, a few dies 2) and every direction keeps mean over sigma above 10.

The drift after the head of the write was chained (failure 21) and the flip cell given its own
draw (failure 23), in the two thinnest directions at 200 dies (review G1; `signoff sim
margins/drift/NAME.toml blm --corner ss_cold,fs_hot --at vdd=1.14 --at temp=70 --at
cal_vdd=CV --at cal_temp=0 --samples 200 -j 2 --out /tmp/s15/drift/NAME`, 2026-12-26, on the
final control; CPU in section 5).  The following table gives each write direction's mean, sigma
and mean over sigma from the same write.

| direction (calibration -> write) | corner | codes locked | BLM write 0: mean, sigma, mean/sigma | write 1 | lowest die | rows |
|---|---|---|---|---|---|---|
| 1.32 V, 0 C -> 1.14 V, 70 C (ends) | ss | 1 (200) | 170.3, 12.87, 13.24 | 168.1, 13.45, 12.50 | 129.4 mV | met |
| | fs | 2 (5), 3 (192), 4 (3) | 103.5, 13.62, **7.59** | 101.4, 14.40, **7.04** | 54.2 mV | met |
| 1.14 V, 0 C -> 1.14 V, 70 C (cold_hot) | ss | 1 (200) | 170.3, 12.87, 13.24 | 168.1, 13.45, 12.50 | 129.4 mV | met |
| | fs | 3 (79), 4 (118), 5 (3) | 117.1, 16.99, **6.89** | 114.7, 16.71, **6.86** | 76.0 mV | met |

The other three directions, rerun on the final control at 50 dies (the same commands with
`--samples 50 -j 1`, runs /tmp/s15/drift/hot_high, supply and hot_cold, 2026-12-26), and the
two points of the ends' supply fall for the RTN guardband (fs alone, 100 dies, runs
/tmp/s15/drift/ends_mid and ends_low):

| direction (calibration -> write) | corner | codes locked | BLM write 0: mean, sigma, mean/sigma | write 1 | lowest die | rows |
|---|---|---|---|---|---|---|
| 1.32 V, 70 C -> 1.14 V, 0 C (hot_high) | ss | 1 (49), 2 (1) | 237.2, 13.89, 17.08 | 235.1, 13.83, 17.00 | 208.4 mV | met |
| | fs | 5 (9), 6 (41) | 199.1, 13.55, 14.70 | 196.5, 12.97, 15.15 | 168.1 mV | met |
| 1.32 V, 0 C -> 1.14 V, 0 C (supply) | ss | 1 (50) | 236.8, 13.43, 17.63 | 234.8, 13.50, 17.40 | 208.4 mV | met |
| | fs | 3 (49), 4 (1) | 163.0, 12.75, 12.78 | 160.4, 12.58, 12.75 | 135.0 mV | met |
| 1.14 V, 70 C -> 1.14 V, 0 C (hot_cold) | ss | 1 (47), 2 (3) | 237.9, 14.02, 16.97 | 235.9, 14.53, 16.24 | 208.4 mV | met |
| | fs | 6 (37), 7 (13) | 204.1, 13.80, 14.79 | 201.6, 13.60, 14.82 | 173.9 mV | met |
| 1.23 V, 0 C -> 1.14 V, 70 C (ends_mid) | fs | 3 (92), 4 (8) | 105.4, 13.72, 7.69 | 102.8, 14.50, 7.09 | 72.9 mV | met |
ENDS_LOW_ROW

At ss every die locks code 1 at both calibration points of the two thinnest directions, so their
ss rows are the same dies at the same code.  The ends direction, which the review of the cost cuts estimated
at 5.6 to 5.9 and 50 dies measured at 5.93 and 6.14 (mean 91.9 mV; G1), now holds 7.59 and
7.04: its mean rose to 103.5 and 101.4 mV, the array getting the assist the replica certifies
(vlow_match +3.0 mV at fs, 1.14 V, 70 C against +15.7).  Its mean over sigma is uncertain by
about 0.36 (one standard error at 200 dies).

Run times (user time, one ngspice thread a run, from each die's cpu.txt; runs /tmp/s14/hA/runs
of 2026-12-25): a corner's timing run 85 to 116 CPU-s (2.1 GB), the nominal die's search 3 to 9
CPU-s once a corner; a die at ss_cold and sf_cold 5.7 CPU-s (replica 3.1 s for its one code, row
1.7 s, flip 0.5 s, Python 0.4 s; 6.5 s before failure 18's fix), at fs, 1.14 V, 0 C 7.0 CPU-s
(14.9 before) and at fs, 1.14 V, 70 C 7.5 CPU-s (22.6 before); the nominal die's two extra decks
(code 7 and the replica at the locked code) 2.4 to 5.0 CPU-s; the die's own sequence deck about
150 CPU-s (2.2 GB).

## 9. The head of the write (review D2)

The following table gives the head's figures on the blm bench's nominal die, on the final
control (`signoff sim signoff/erdon.toml blm --corner C [--at vdd=1.14 --at temp=T] --samples 0
-j 1`, 2026-12-26, runs /tmp/s15/me/c8/*; before: the landed control, runs /tmp/s15/me/b0_*):
NBL where FOOT falls through VDD/2 (the worse write), the lead of the last set plate's fall over
WL15's rise, and the array's V_low against the replica's from TAP at the same code.

| corner | code | rail at FOOT | plate lead | vlow_gap (before) | BLM write 0 / 1, nominal die (before) |
|---|---|---|---|---|---|
| tt | 1 | 0.25 mV | 0.96 ns | -1.8 mV (+9.1) | 211.1 / 211.2 mV (202.4 / 202.2) |
| ss_cold | 1 | 0.06 mV | 3.19 ns | +0.9 mV (+18.5) | 235.8 / 235.6 mV (223.8 / 222.3) |
| sf_cold | 1 | 0.09 mV | 1.55 ns | +0.9 mV (+16.1) | 336.2 / 335.8 mV (329.2 / 325.8) |
| ff_hot | 1 | 1.32 mV | 1.01 ns | **-10.6 mV** (-6.5) | 183.1 / 183.3 mV (179.3 / 179.3) |
| fs, 1.14 V, 0 C | 3 | 0.22 mV | 0.94 ns | +1.6 mV (+8.6) | 161.3 / 161.0 mV (156.3 / 156.1) |
| fs, 1.14 V, 70 C | 5 | 0.76 mV | 0.61 ns | +3.0 mV (+15.7) | 143.3 / 142.0 mV (133.1 / 132.4) |

The rail now starts the boost within 1.4 mV of VSS, and the array gets within 3 mV of the assist
the replica certifies at every corner but ff_hot, where it gets 10.6 mV more: there the replica's
rail rises 62 mV while its cells flip and the array's 51 mV (dev decks /tmp/s15/me/ffg, the
nominal die's replica and row decks with the rails saved), because a trial from TAP (+132 mV at
1.32 V) opens the pass gates 0.1 V less and its cells flip about 0.24 ns later than the array's
from near 0 V, with the pull-ups' current on the floating rail meanwhile.  The gap lies on the
safe side (the array writes with more assist than was certified), but `vlow_match` holds both
sides, and it stays pending at ff_hot (write-path notes, section 6).  The lead is at least
0.61 ns: the wordline follows WLEN through ctl_wlen's last stage, the decoder's two WLEN buffers,
its NAND3 and its driver, the plates follow BOOST through the bank's NAND and two inverters.

## 10. The read path (review D4)

24. **The read access rested on the kit's flops, and the trunks to the columns had no wire.**
    Review D4: the control's trunks across the sixteen columns (SAE, WEN, PCHB) carried no wire
    in any netlist.  With their wire (`cells/trunkload.spice`: 28.6, 23.1 and 8.1 fF, each
    leaf's drawn width at 0.13 fF/um), the whole macro at ss_cold read in 9.63 ns on the landed
    control (`signoff sim signoff/erdon.toml macro_read --corner ss_cold`, runs /tmp/s16/base
    and /tmp/s16/r2_O, 2026-12-27): met with 0.37 ns, against the 10.14 ns of the issue's own
    whole-macro run, a gap not found here (device bypass off, 9.587 ns; a 0.2 ns CLK source
    edge, 9.606 ns).  A copy of the deck with the control's nodes saved gave, from the CLK pin's
    50 %: RUN_RD 2.13 ns and RUN 2.42 ns (kit dfrtp), the address 1.6 to 2.3 ns (kit dfxtp),
    PCHB 4.01 ns (a21oi_4 and inv_16), WLEN 4.72, WL 6.18, the wordline's copy 6.21, SAE 7.52
    and Q 9.62 ns: 4 ns went by before the wordline enable rose.  Cause: every edge up to PCHB
    went through the kit's high-threshold PMOS at 1.14 V, 0 C.  Fix: RUN_RD and the four address
    registers are `ctl_dffr`, a master-slave flop on transmission gates in regular-threshold
    devices, and PCHB is `ctl_pchb`, a hand AOI with a term on RUN_RD and a 6 um driver; RUN,
    the write's flop, stays the kit's dfrtp_2, so the chain and the head of the write keep their
    timing against the data registers.  CODE_MAIN's three enable flops, clocked in every cycle,
    became plain flops on a clock gated by their load (0.6 uW at tt), which, with the smaller
    PCHB driver, pays for the trunks' wire.

The following table gives the attempts on the whole macro at ss_cold (macro_read with the
control's nodes saved, trunk loads in every run; times from the CLK pin's 50 %; CPU 780 to
900 s a run).

| attempt | RUN_RD | RUN | address | PCHB | WLEN | SAE | read access | run |
|---|---|---|---|---|---|---|---|---|
| the landed control | 2.13 | 2.42 | 1.6-2.3 | 4.01 | 4.72 | 7.52 | 9.620 ns | /tmp/s16/base |
| B: PCHB in a hand AOI and a 12 um driver | 2.13 | 2.37 | 1.6-2.3 | 3.37 | 3.95 | 6.73 | 8.844 ns | /tmp/s16/B |
| AB: B, RUN and RUN_RD in ctl_dffr | 0.78 | 0.92 | 1.6-2.3 | 1.76 | 2.33 | 5.12 | 7.212 ns | /tmp/s16/AB |
| C: RUN_RD and the address in ctl_dffr, PCHB from RUN_RD, 10 um driver | 0.94 | 2.35 | 0.93-0.95 | 1.78 | 2.35 | 5.15 | 7.252 ns | /tmp/s16/C |
| final: C with a 6 um driver, CODE_MAIN gated | 0.94 | 2.34 | 0.94 | 1.89 | 2.55 | 5.35 | 7.445 ns | /tmp/s16/r_F |

AB moves RUN, and with it the whole write, 1.5 ns earlier against the data registers, which
stay kit flops on the gated clock, and its address settled at 2.3 ns, with WLEN at 2.33 ns: a
race at the decoder.  C leaves RUN alone and gives the address its own fast flops.  The deck
reads after writes (rows 15 and 14 in turn); reads after reads alone gave the same figures
within 12 ps (runs /tmp/s16/C and r2_C).  With trtol 1 the figure is converged: halving the
step ceiling to 0.125 ns moved C's from 7.263 to 7.251 ns (run /tmp/s16/h_C), 12 ps against
2.7 ns of margin; at the default trtol the column bench's moved 0.19 ns (section 5).

Power, on the macro bench at tt (`signoff sim signoff/erdon.toml macro --corner tt --at
vdd=1.2`, alternating write and read): the landed control with the trunks' wire 60.876 uW
(run /tmp/s16/mac_base), C 60.247 uW (/tmp/s16/mac_C), the final control 59.664 uW
(CI-11; its own run /tmp/s16/mac_F was stopped to make room for CI).  A control-only deck (the control, the decoder and the model bench's array
loads with the trunks, eight cycles of write and read at tt; dev deck /tmp/s16/pw) split the
steps: 61.91 (landed), 61.20 (C), 60.60 (C with CODE_MAIN gated), 59.64 uW (and the 6 um PCHB
driver); the macro bench took back 0.58 of that deck's 1.56 uW, so the power at tt keeps 0.34 uW
(0.6 %) of margin, against 0.14 uW before the trunks' wire.  The 10 um driver's extra 1 uW was mostly crowbar while pn rose slowly through the
AOI's series PMOS.

## 11. Setup and hold of the sampled inputs

`make inputs` runs `benches/inputs.sp`: the control alone, locked, its pins driven as in the
pattern benches, and each sampled input moving once a cycle at a swept time around the CLK
pin's rise, alternately rising and falling (A and D with WE high, then WE, then EN with WE
low).  A register's setup in one direction is its latest move still sampled new, its hold its
earliest move sampled old; the datasheet (section 4) gives the worst of each input's registers.
Runs /tmp/s16/inp4 (2026-12-27): at tt the deck printed setup 0.26, -0.30, 0.49 and 2.05 ns and
hold -0.01, 0.52, -0.05 and -0.26 ns for A, D, WE and EN.

25. **The first sweeps read a false window.**  The deck first took the latest new and earliest
    old move over all of an input's registers and both directions together, and found moves
    sampled new after moves sampled old at every slow corner (runs /tmp/s16/inp, inp2).  Cause:
    a rising and a falling move have different windows (a falling D or WE passes the kit flop's
    high-threshold PMOS), and the best register hid the worst.  Fix: each register and each
    direction is judged on its own, the input's figure is the worst of them.  Then at ss_cold
    and sf_cold a falling EN into RUN (the kit's and2, or4 and dfrtp) still started an access
    when it fell 4.6 ns before the pin, the sweep's earliest, and a falling WE needed 1.4 and
    2.0 ns: the deck refuses to print where a sweep does not reach both sides, and the sweep's
    range was widened once (run /tmp/s16/inp3 to inp4); for EN it is still too short there.


## 12. CI's time

26. **CI-11's commit did not finish within CI's 7,200 s**, where the commit landed before it had
    passed in 4,979 s.  Runs on this machine on 2026-12-27 (`signoff sim signoff/erdon.toml
    column --corner tt --at duty=0.5 --at vdd=1.2 -j 1`, six such runs at once, /tmp/s17): the
    column at tt took 1,764 CPU-s on the landed commit, and CI-11's ended beside it, against 710 to
    830 s at the same six jobs in section 5's runs of 2026-12-25; one die's replica deck took
    11.1 s alone.  In CI-12 (below) the blm bench's 655 dies took 13,781 CPU-s (median 19.9 s a
    die) and its seven timing runs 1,485 s, against 5,910 s for dies and timing together in
    CI-9.  So the same decks ran at about half the speed of the day CI-10 landed, and CI-11 had
    added a whole-macro transient (macro_read) without losing one.  Fix, within what every row
    still runs: the duty rows on the duty bench (the column's device through macro_read's twelve
    accesses, 1,225 ns against 4,225 ns; 443 CPU-s a run against 1,764 for a column run at the
    same load, run /tmp/s17/duty: 0 errors, access 7.617 ns at 40 % and 60 %); the flip-point rows
    at ss_cold and sf_cold from the flip cell of the BLM rows' 200 dies, each on its own draw
    (failure 23), instead of 400 flip runs of their own; the column at fs, 1.14 V among the first
    of the project's rows; seven sign-off jobs (CI-12's peak 18.3 GB, from `free`, a sample a
    minute).  Result: CI-12 took 8,354 s and 806.5 CPU-min on this machine (spec stage 7,558 s,
    faults 713 s; exit 0, SIGNOFF OPEN), still above CI's limit.  What is left: the blm bench is
    about a third of those CPU-min (its dies and timing runs, 15,266 s), and 2,100 of a replica
    deck's 2,447 timepoints follow the replayed lines' breakpoints (failure 18); while a
    corner's timing run goes, the dies dispatched behind it wait on its lock (CI-12: two to three of seven jobs running for about 4 minutes, twice).
