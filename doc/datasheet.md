<!-- ------------------------------------------------------------------------------------------
datasheet.md: ERDON, 256-bit 6T SRAM macro with a self-calibrating negative-bitline write assist
------------------------------------------------------------------------------------------- -->

# ERDON datasheet

## 1. Description

ERDON is a 256-bit (16 words x 16 bits) 6T SRAM macro in SKY130 for the always-on domain of a
power-management chip. It works from 1.14 to 1.32 V and 0 to 70 C, one access of a full 16-bit
word per cycle of a 20 MHz clock. Its writes at the low supply end are helped by a negative
bitline: the write drivers' shared low rail (NBL) is coupled below ground by a 3-bit bank of MIM
capacitors. The bank's code is found at start-up by a calibration FSM that writes a replica column
of eight cells from a tap 100 mV above ground, and locks the first passing code plus one guard
step. Write margin is stated as bit-line margin (BLM): the flip bitline voltage less the assisted
bitline low level.

The figures below name the run that made them. CI-5 is the whole sign-off (`.ci/run`, `signoff
run` over every configuration) on a clean clone at the end of 2026-12-25; the /tmp runs are
single benches (`signoff sim signoff/erdon.toml BENCH --corner C`) named in the design notes.

## 2. Pins

The macro's pins are these (the order of `cells/erdon.spice`).

| pin | direction | function |
|---|---|---|
| CLK | in | clock; a cycle starts at CLK rising; 20 MHz, high 40 to 60 % of the cycle |
| EN | in | access enable, sampled at CLK rising |
| WE | in | 1 writes D into the addressed word, 0 reads it to Q; sampled at CLK rising |
| A0..A3 | in | word address, sampled at CLK rising |
| D0..D15 | in | write data, sampled at CLK rising when WE is 1 |
| Q0..Q15 | out | read data; valid the read access after CLK rising, held until the next read |
| RST_N | in | low: the calibration restarts; data is kept; acts at a cycle boundary |
| CAL_DONE | out | high once the code is locked; accesses are ignored while it is low |
| CAL_FLAG | out | high if the calibration locked the top code without a guard step |
| CODE0..CODE2 | out | the calibration's code: the trial code while calibrating, the locked code after |
| VDD, VSS | supply | 1.14 to 1.32 V; the macro has no other supply |

## 3. Operating range

The macro is specified over the following range; every row of section 6 is judged at the
corners that span it.

| quantity | minimum | maximum | note |
|---|---|---|---|
| supply VDD | 1.14 V | 1.32 V | the pattern also passes at 1.0 V at tt (stretch row) |
| temperature | 0 C | 70 C | |
| clock | | 20 MHz | high time 40 to 60 % of the cycle (row pattern_duty) |
| process | ss, sf, fs, ff, tt | | sf is this kit's fast-nfet die, fs its write-worst die |

The corners are tt (1.2 V, 27 C), ss_cold (ss, 1.14 V, 0 C), sf_cold (sf, 1.14 V, 0 C), fs_hot
(fs, 1.32 V, 70 C, with its rows at 1.14 V) and ff_hot (ff, 1.32 V, 70 C). ss_cold and ff_hot
take the kit's high resistor and capacitor corner, sf_cold and fs_hot the low one; the crossing
corners of the design notes pair slow transistors with low R and C as well.

## 4. One cycle

A cycle starts at CLK rising: a flop sets RUN, and the sequence runs from its own signals and an
RC chain until the chain's last tap clears RUN, so neither clock phase has to outlast it.

- Read: input registers, PCHB off, the addressed wordline up, the bitlines split, SAE up (set
  by a copy of the wordline's own path), Q latched, the wordline down on SAE, precharge back on.
- Write: input registers, PCHB off, WEN up with FOOT on (each column's low side goes to NBL at
  0 V, the high side held at VDD), FOOT off, BOOST (the bank's plates fall: NBL goes to
  -dV(code)), the wordline up, the cells flip, the wordline down, the plates rise only after the
  wordline's copy has fallen, FOOT on, WEN down, precharge back on.

The following drawing gives CLK, PCHB, the critical wordline, BOOST, SAE and Q for one write and
one read after calibration at tt.

![One write and one read at tt](img/cycle_timing.png)

The following table gives the read access (CLK pin to Q, the far column, every Q loaded by a
flip-flop's D and 20 fF) through the extracted critical column.

| corner | read access | run |
|---|---|---|
| tt | 4.53 ns | /tmp/s8/col |
| ss_cold (limit 10 ns) | 9.71 ns | /tmp/s8/col |
| sf_cold | 8.85 ns | /tmp/s8/col |
| fs_hot | 3.10 ns | /tmp/s8/col |
| ff_hot | 2.44 ns | /tmp/s8/col |
| ss_cold, CLK high 40 % | 9.71 ns | /tmp/s8/col |

![Read access against supply](img/read_access.png)

## 5. Start-up calibration

After RST_N rises, the FSM (on CLK falling) asks the control for three replica writes a code,
one a cycle: all eight replica cells to 1 at code 7 from ground, then 0 and 1 from the +100 mV
tap at the trial code. A trial passes when the detector of the written value is high and the
other low. The first code whose three steps pass, below 7, locks one code higher with CAL_FLAG
low; a pass only at code 7, or none, locks 7 with CAL_FLAG high. The cycle count is 3 plus the
steps used: 6 cycles when code 0 passes, 27 at most (limit 40). CODE_MAIN, the array's code,
loads only at lock while idle; calibration never touches the array, so a recalibration keeps
the data.

The following table gives the calibration at each corner (cal bench, transistors).

| corner | code | cycles | CAL_FLAG | TAP error | run |
|---|---|---|---|---|---|
| tt | 1 | 6 | 0 | 3.1 mV | /tmp/s9/cal |
| ss_cold | 1 | 6 | 0 | 1.9 mV | /tmp/s9/cal |
| sf_cold | 1 | 6 | 0 | 2.1 mV | /tmp/s9/cal3 |
| fs_hot (1.32 V) | 4 | 12 | 0 | 4.2 mV | /tmp/s9/cal3 |
| fs, 1.14 V, 70 C | 5 | 14 | 0 | 3.5 mV | /tmp/s9/cal3 |
| ff_hot | 1 | 6 | 0 | 3.8 mV | /tmp/s9/cal3 |

CAL_FLAG high means the write-worst die needed the top code and no guard step is left: the part
still writes at the calibration's own corner, but without the margin of one code. No corner of
section 3 raised it.

![Assist depth per code at every corner](img/assist_depth.png)

## 6. Electrical characteristics

The following table gives every row of the specification and the project's own rows with its
limit, its worst result, the corner where it is worst, the view it was judged on (schematic, or
after extraction where the drawn column enters) and the run. It is generated by
`scripts/datasheet_rows.py` from the sign-off's own table; do not edit it by hand.

<!-- rows: begin -->
<!-- rows: end -->

## 7. Margins

The following table gives the margin left on the binding rows that are closest to their limits.

| row | limit | result | margin | run |
|---|---|---|---|---|
| read_access, ss_cold | at most 10 ns | 9.71 ns | 0.29 ns (2.9 %) | /tmp/s8/col |
| power, tt | at most 60 uW | 59.88 uW | 0.12 uW (0.2 %) | /tmp/s8/mac |
| nbl_rail, ff_hot | at least -250 mV | -233.7 mV | 16.3 mV | /tmp/s9/nbl |
| cal_cycles | at most 40 | 14 (fs, 1.14 V, 70 C) | 26 cycles | /tmp/s9/cal3 |

![BLM normal-probability plot at the worst corner](img/blm_normal.png)

![Read butterfly at tt](img/butterfly.png)

## 8. Not met

The following rows are not met or not built; each stands in `signoff/pending` with its reason.

| row | limit | best figure | reason |
|---|---|---|---|
| rail_rise (project, review F2) | at most 25 % | 2697 % ss_cold, 10186 % sf_cold (CI-4) | where code 1 locks, the figure is the flipping row's rise over code 1's 2 mV step; 25 % needs about 30 pF of C_F |
| power_budget (project, review R7) | at most 30 uW | 59.88 uW (/tmp/s8/mac) | the columns and the decoder alone draw 32.8 uW at 20 MHz |
| drift, sense margin (review F5) | | not built | need the BLM bench on the control's own timing (review R2) |
| word-line-method monitor, RTN guardband | | not built | later work of the specification |

## 9. Layout

The critical column (column_core: 16 bitcells, precharge, write driver, sense amplifier and the
NBL bank with C_F) is drawn by `layout/column_core.tcl` from the kit's device generators; it
passes DRC (KLayout and Magic) and LVS, and its extracted netlist (capacitance only) runs the
pattern and the read access at every corner. The rest of the array is schematic with wire loads.

![The drawn critical column](img/column_core.png)

## 10. Views

The macro comes with these views.

| view | file | judged by |
|---|---|---|
| transistor netlist | `cells/erdon.spice` and one file a block in `cells/` | the sign-off's rows, every corner |
| drawn critical column | `layout/column_core.tcl` (build/layout/column_core.gds) | DRC, LVS, extraction (`signoff/column.toml`) |
| calibration FSM | `rtl/erdon_cal.sv`, its gates `cells/erdon_cal.spice`, routed by `flow/` | logic_bench, logic_reset, flow rows |
| real-number model | `rtl/erdon_model.sv` | model_code, model_access (`make model-check`) |
