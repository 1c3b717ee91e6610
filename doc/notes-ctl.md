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

So the column bench at ss_cold does not pass yet, and no access time could be printed (a read
that never toggles voids the figure). The dev deck, with the same control but a 0.05 ns time step
and no replica or FSM, read every bit right at ss_cold, tt and fs_hot. The column deck runs with
a 2 ns step ceiling, gear and device bypass (chosen for the first cut, whose read had two
half-units between wordline and SAE); this control's read has about one gate delay of margin
between PCHB, the wordline and SAE, which the coarse step may not resolve. With a 0.25 ns
ceiling (run c6_ss, `signoff sim ... --corner ss_cold --at duty=0.5,0.4 -j 2`, 11 min each) the
column at ss_cold passes: errors 0 at duty 0.5 and 0.4, access 9.90 ns (duty 0.5) and 9.90 ns
(0.4), code 1 in 6 cycles, no flag, far bitline drop 73.4 / 74.2 mV, column power 41.6 / 41.2 uW.
The column deck now runs with that ceiling (scripts/gen_bench.py, tmax); the macro and reset decks
keep 2 ns and were not rerun. 9.90 ns misses the 8.5 ns schematic target (the dev deck gave
7.13 ns: the rest is the buffered pins, the Q flops and the PCHB wait of failure 5); 60 % duty
and the other corners were not run with the final control.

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

## 5. Run times

ngspice printed no CPU time in these logs; the figures are the wall time of each run, one
ngspice thread a run and one run a core, from the run folder's deck to its log's last write.

| bench | corner | time |
|---|---|---|
| column (committed deck) | ss_cold | 8.6 min (col_ss), 7.1 and 7.5 min (c5_ss, duty 0.5 and 0.4) |
| column (col2 copy) | ss_cold / fs_hot | 7.0 / 8.1 min (c3) |
| dev | ss_cold | 3.8 min |
| pow | tt | about 2-3 min |

The clock buffer and the sixteen Q flops of review R4 add about 500 device instances to each
generated deck; the column bench at ss_cold took 9 min before them (design notes, failure 16).
