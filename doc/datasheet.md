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

The figures below name the run that made them. CI-12 is the whole sign-off (`.ci/run`) on a clean
clone with an empty HOME, started 08:00 UTC on 2026-12-27 on the read path of the control notes'
failure 24 and the cost cuts of failure 26 (README, Results); CI-11, on the read path alone,
gave the same figures where it ended. CI-9 is the whole sign-off (`.ci/run`, `signoff
run` over every configuration) on a clean clone with an empty HOME, 08:34 to 09:49 UTC on
2026-12-26, on the commit "RTN: inputs regenerated on the chained head ..." (the chained head of
the write, its rows, the blm bench's independent flip cell); CI-10 the same on the final
commit, which differs from CI-9's in the pending list and the documents alone. CI-8 (2026-12-26
morning), CI-6 and CI-5 (2026-12-25) are earlier runs on the landed control; the /tmp runs are
single benches (`signoff sim signoff/erdon.toml BENCH --corner C`) named in the design notes. The
plots are drawn by `scripts/plots.py` (`make plots`), each naming its run folder in its footer:
the cycle timing and the read access from CI-11's column runs (`python3 scripts/plots.py --only
cycle_timing,read_access RUN`, 2026-12-27), the assist depth per code
from `make plots`' own nbl_codes runs of 2026-12-26 (build/plots/nbl_codes, the ideal windows of
the nbl bench, which the control does not enter), the BLM normal-probability plot from CI-6's blm
runs (the landed control; not redrawn).

## 2. Pins

The macro's pins are these (the order of `cells/erdon.spice`).

| pin | direction | function |
|---|---|---|
| CLK | in | clock; a cycle starts at CLK rising; 20 MHz, high 40 to 60 % of the cycle; driven by a kit clkbuf_16 (a rise of about 0.55 ns at the pin at ss_cold) for the figures of section 4; with a clkbuf_4 (1.9 ns) the access at ss_cold is 7.92 ns |
| EN | in | access enable, sampled at CLK rising (setup and hold: section 4) |
| WE | in | 1 writes D into the addressed word, 0 reads it to Q; sampled at CLK rising (section 4) |
| A0..A3 | in | word address, sampled at CLK rising (section 4) |
| D0..D15 | in | write data, sampled at CLK rising when WE is 1, through WE's clock gate (section 4) |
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
- Write: input registers, PCHB off; WEN up on tap 2, once the data registers have settled,
  with FOOT on, so each column's low side goes to NBL at 0 V and the high side is held at VDD;
  FOOT off once WEN has been up for the rail's drain (ctl_drain, an NMOS discharging a MIM,
  which follows the footer's own NMOS), so the bitlines' charge has left the rail; BOOST once
  FOOT is off (the bank's plates fall: NBL goes to -dV(code)); the wordline enable WLEN on tap
  7 once BOOST is up, then the decoder's wordline; the cells flip; the wordline down; BOOST
  falls only after the wordline's copy has fallen, FOOT comes back on only after BOOST has
  fallen, WEN falls only after FOOT is on, precharge returns only after WEN has fallen.
  Both ends are chained on the signals themselves (review of the landed design, D2): the
  rail is within 1.4 mV of VSS where FOOT falls at every corner (1.32 mV at ff_hot, the most),
  and the plates lead the wordline by 0.61 to 3.19 ns at every corner but fs_hot at 1.32 V,
  where the lead is 0.40 ns, short of the 0.5 ns the head was meant to enforce (the wordline
  follows WLEN through five gates where the plates follow BOOST through three, and on the fs die
  the wordline's PMOS-driven rise is fast, the plates' NMOS-driven fall slow; section 6, rows
  rail_foot and plate_lead; section 9).

The following drawing gives CLK, PCHB, the critical wordline, BOOST, SAE and Q for one write and
one read after calibration at tt.

![One write and one read at tt](img/cycle_timing.png)

The following table gives the read access (CLK pin to Q, the far column, every Q loaded by a
flip-flop's D and 20 fF) with CLK driven by a kit clkbuf_16 (a rise of about 0.55 ns, 10 to
90 %, at the pin at ss_cold), the control's trunks loaded with their wire, and the kit's
standard cells simulated as the kit's netlists (column 15 extracted, the rest schematic).
With a weaker drive the access grows: with a clkbuf_4 on CLK (a 1.9 ns rise, 10 to 90 %, at the
pin with the macro's and the Q flops' load) the whole macro reads in 7.92 ns at ss_cold against
7.445 ns with the clkbuf_16, still within 10 ns (`macro_read` with that buffer, run
/tmp/s16/ck4_F, 2026-12-27); a slower edge than that was not run.

| corner | read access | run |
|---|---|---|
| tt | 4.004 ns | CI-12 |
| ss_cold (limit 10 ns) | 7.614 ns | CI-12 |
| sf_cold | 6.972 ns | CI-12 |
| fs_hot | 2.708 ns | CI-12 |
| fs, 1.14 V, 70 C | 4.249 ns | CI-12 |
| ff_hot | 2.219 ns | CI-12 |
| ss_cold, CLK high 40 % and 60 % (the duty bench's twelve accesses) | 7.617, 7.617 ns | CI-12 |
| whole macro, ss_cold, after its own calibration, converged (row read_access_macro) | 7.445 ns | CI-12 |
| whole macro, tt (1.2 V; 1.0 V) | 4.036 ns; 9.327 ns | CI-12 |

The column bench's figures follow its 0.25 ns step ceiling (at ngspice's default truncation
tolerance); the whole-macro row runs at a truncation tolerance of 1, where halving the ceiling
moved the access by 12 ps (design notes of the control, failure 24).

The following table gives the setup and hold of the sampled inputs against the CLK pin's rise,
at the corner where each is worst, with the pins driven as in the benches (CLK by a clkbuf_16,
the rest by buf_2; `make inputs`, runs /tmp/s16/inp4, 2026-12-27; steps of 0.05 ns, 0.1 ns for
EN, each direction of the move on its own). A negative setup means the input may still move
that long after the pin; D is sampled through WE's clock gate, so its hold is the gate's delay
and the flop's hold.

| input | setup, worst | hold, worst |
|---|---|---|
| A0..A3 | 0.74 ns (ss_cold) | 0.00 ns (fs_hot) |
| D0..D15 | -0.04 ns (sf_cold) | **1.52 ns** (ss_cold) |
| WE | 2.02 ns (sf_cold) | -0.03 ns (ff_hot) |
| EN | **more than 4.6 ns** (ss_cold, sf_cold); 2.05 ns at tt | -0.04 ns (ff_hot) |

The runs are at tt, ss_cold, sf_cold, fs_hot and ff_hot. At ss_cold and sf_cold the deck printed
no figures, since EN's sweep did not reach its setup there; those figures were read from the
runs' own measures by the deck's rule. EN's setup is that of a falling EN into RUN, through the kit's and2 and or4
(high-threshold PMOS): at ss_cold and sf_cold a fall 4.6 ns before the pin, the earliest the
sweep reached, still started an access, so EN must settle more than 4.6 ns before CLK there.
WE's is a falling WE into its register. D must be held 1.52 ns after the CLK pin at ss_cold:
a D driven from a flop on the same clock with less clock-to-Q than that, or with its clock
leading the pin, can write the next cycle's word.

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

The following table gives the calibration at each corner (the cal bench's calibration on
transistors, with its TAP error, worst 4.07 mV at fs_hot, CI-12). At fs_hot the column bench's
own calibration, at its 0.25 ns step ceiling and ngspice's default truncation tolerance, locks
code 4 in 12 cycles: the step's code (design notes of the write path, failure 5), where the cal
bench, converged, locks 5.

| corner | code | cycles | CAL_FLAG | run |
|---|---|---|---|---|
| tt | 1 | 6 | 0 | CI-12 |
| ss_cold | 1 | 6 | 0 | CI-12 |
| sf_cold | 1 | 6 | 0 | CI-12 |
| fs_hot (1.32 V) | 5 | 14 | 0 | CI-12 |
| fs, 1.14 V, 70 C | 5 | 14 | 0 | CI-12 |
| ff_hot | 1 | 6 | 0 | CI-12 |

CAL_FLAG high means the write-worst die needed the top code and no guard step is left: the part
still writes at the calibration's own corner, but without the margin of one code. No corner of
section 3 raised it.

The code is locked at the supply and temperature of the calibration and used at whatever the
part sees later. The following table gives the write margin of the write-worst (fs) dies after
such a drift, in every direction of the operating range, each direction's worse write with its
own mean (`make drift`, 2026-12-26, on the final control; design notes of the control, section
8).

| calibrated at | written at | fs codes locked | worse write: BLM mean over sigma (limit 6), mean | dies |
|---|---|---|---|---|
| 1.32 V, 0 C | 1.14 V, 70 C | 3 (2 and 4 on 8 of 200) on the replica bench; the macro's own calibration locks 2 on the nominal die | **7.04**, 101.4 mV (write 1), at the replica bench's codes | 200 |
| 1.14 V, 0 C | 1.14 V, 70 C | 3 or 4 | **6.86**, 114.7 mV (write 1) | 200 |
| 1.32 V, 70 C | 1.14 V, 0 C | 5 or 6 | 14.70, 199.1 mV (write 0) | 50 |
| 1.32 V, 0 C | 1.14 V, 0 C | 3 (one die 4) | 12.75, 160.4 mV (write 1) | 50 |
| 1.14 V, 70 C | 1.14 V, 0 C | 6 or 7 | 14.79, 204.1 mV (write 0) | 50 |
| 1.23 V, 0 C | 1.14 V, 70 C | 3 or 4 | 7.09, 102.8 mV (write 1) | 100 |
| 1.18 V, 0 C | 1.14 V, 70 C | 3 or 4 | 6.49, 108.1 mV (write 1) | 100 |

The codes of the table come from the blm bench's replica calibration on the control's recorded
lines. At 1.32 V, 0 C the macro's own calibration on transistors (control, FSM gates and
replica; `signoff sim signoff/erdon.toml cal --corner fs_hot --at vdd=1.32 --at temp=0`,
2026-12-27) locks code 2 in 8 cycles on the nominal fs die, where that bench locks 3. A die locked one code
lower has about 28 mV less assist (review D5); by the first row's own mean and sigma (101.4 and
14.4 mV) it keeps about 5.1 at 1.14 V, 70 C on write 1: failing (an estimate from the table,
not a run over such dies). So the direction from 1.32 V, 0 C to 1.14 V, 70 C does not hold on
its own: it needs section 8's recalibration, which already covers a supply fall of more than
40 mV with warming. Every other direction keeps BLM mean over sigma above 6 (the ss dies keep
12.5 or more in every direction). A part calibrated cold and written hot at 1.14 V keeps
nearly the least mean over sigma.
Random telegraph noise takes more than this table shows where the supply has fallen and the
die warmed since calibration: section 8 gives the recalibration that requires.

![Assist depth per code at every corner](img/assist_depth.png)

## 6. Electrical characteristics

The following table gives every row of the specification and the project's own rows with its
limit, its worst result, the corner where it is worst, the view it was judged on (schematic, or
after extraction where the drawn column enters) and the run. It is generated by
`scripts/datasheet_rows.py` from the sign-off's own table; do not edit it by hand.

<!-- rows: begin -->
Generated by scripts/datasheet_rows.py from run CI-12 (/tmp/ci12/main/build/signoff/erdon/spec/table.md, /tmp/ci12/main/build/signoff/column/spec/table.md).

| row | limit | worst result | where | status | view | run |
|---|---|---|---|---|---|---|
| checkerboard and its inverse written and read back through all 256 bits at 20 MHz (schematic) | at most 0 bits | 0 bits | tt | met | column 15 extracted, the rest schematic | CI-12 |
| the whole-macro pattern at 1.0 V | at most 0 bits | 0 bits | tt vdd=1.0 | met (stretch) | column 15 extracted, the rest schematic | CI-12 |
| checkerboard and its inverse through the extracted column and the critical row at 20 MHz | at most 0 bits | 0 bits | tt | met | column 15 extracted, the rest schematic | CI-12 |
| read access, CLK rise to Q valid, extracted column, critical row | at most 10 ns | 7.614 ns | ss_cold | met | column 15 extracted, the rest schematic | CI-12 |
| bit-line margin sigma over mean, at most 1/6 (mu/sigma at least 6), each sample a calibrated die (schematic) | at most 0.1666667 | 0.054531 | ss_cold, sigma/mean of 200 samples | met | schematic (replica, row 15 of the array, the flip cell) | CI-12 |
| bit-line margin mean above zero, the sign that mu/sigma at least 6 presumes | at least 0 mV | 236.39 mV | ss_cold, mean of 200 samples | met | schematic (replica, row 15 of the array, the flip cell) | CI-12 |
| bit-line margin sigma over mean on the slow-nfet, fast-pfet die (this kit's fs) at 1.14 V, 0 C (schematic) | at most 0.1666667 | 0.084738 | fs_hot temp=0 vdd=1.14, sigma/mean of 200 samples | met | schematic (replica, row 15 of the array, the flip cell) | CI-12 |
| bit-line margin mean above zero on the slow-nfet, fast-pfet die at 1.14 V, 0 C | at least 0 mV | 170.83 mV | fs_hot temp=0 vdd=1.14, mean of 200 samples | met | schematic (replica, row 15 of the array, the flip cell) | CI-12 |
| read SNM sigma over mean, at most 1/6 (mu/sigma at least 6), at every corner and both supply ends (schematic) | at most 0.1666667 | 0.024137 | sf_cold vdd=1.14, sigma/mean of 200 samples | met | schematic bitcell | CI-12 |
| read SNM mean above zero, the sign that mu/sigma at least 6 presumes | at least 0 mV | 253.14 mV | sf_cold vdd=1.14, mean of 200 samples | met | schematic bitcell | CI-12 |
| lowest level of the assisted rail with the code forced to 7 (transistors) | at least -250 mV | -233.66 mV | ff_hot | met | column 15 extracted, the rest schematic | CI-12 |
| unselected cells that flip while the rail is at code 7 (transistors) | at most 0 cells | 0 cells | ff_hot | met | column 15 extracted, the rest schematic | CI-12 |
| start-up calibration, reset release to lock (transistors) | at most 40 cycles | 14 cycles | fs_hot | met | schematic (control, FSM gates, replica, critical row path) | CI-12 |
| alternating write and read at 20 MHz (schematic) | at most 60 uW | 59.664 uW | tt | met | column 15 extracted, the rest schematic | CI-12 |
| the real-number model's locked code against the transistors' | at most 0 codes | 0 codes | tt | met | real-number model against transistors (column 15 extracted) | CI-12 |
| the real-number model's read access against the transistors', absolute error | at most 15 % | 3.45 % | sf_cold | met | real-number model against transistors (column 15 extracted) | CI-12 |
| the calibration FSM's self-checking bench, run around the real-number model: cases that fail | at most 0 cases | 0 cases | tt | met | RTL (Verilator) and the FSM around the model (Icarus) | CI-12 |
| outputs of the FSM's netlist still unknown after reset in Icarus | at most 0 outputs | 0 outputs | tt | met | synthesised gates (Icarus) | CI-12 |
| the FSM through the kit's stock OpenROAD flow: routing DRC violations left | at most 0 violations | 0 violations | tt | met | routed FSM (OpenROAD) | CI-12 |
| worst setup or hold slack of the routed FSM at the slow corner, 5 % derate | at least 0 ns | 1.923 ns | tt | met | routed FSM (OpenROAD) | CI-12 |
| worst setup or hold slack of the routed FSM at the fast corner, 5 % derate | at least 0 ns | 0.155 ns | tt | met | routed FSM (OpenROAD) | CI-12 |
| array standby leakage | at most 0.5 uA | 1.5672 uA | ff_hot | missed (stretch) | schematic array | CI-12 |
| rows neither all-old nor all-new after RST_N at every point of a write (review F7) | at most 0 rows | 0 rows | tt | met | column 15 extracted, the rest schematic | CI-12 |
| calibration locks again after a reset during calibration (review F7) | at least 1 flag | 1 flag | tt | met | column 15 extracted, the rest schematic | CI-12 |
| the critical column's pattern after calibration on the write-worst die at the low supply (review R1) | at most 0 bits | 0 bits | fs_hot vdd=1.14 | met | column 15 extracted, the rest schematic | CI-12 |
| read access, CLK rise at the pin to the slowest Q at VDD/2, on the whole macro after its own calibration, converged (review D4) | at most 10 ns | 7.445 ns | ss_cold | met | column 15 extracted, the rest schematic | CI-12 |
| the reads of the read-access deck, every Q toggling (review D4) | at most 0 bits | 0 bits | ss_cold | met | column 15 extracted, the rest schematic | CI-12 |
| calibration, then rows 15 and 14 written and read in turn through the column's device, with the clock high 40 % and 60 % of the cycle (review R9) | at most 0 bits | 0 bits | ss_cold duty=0.4 | met | column 15 extracted, the rest schematic | CI-12 |
| the plan's power budget, alternating write and read at 20 MHz (review R7; the locked limit is 60 uW) | at most 30 uW | 59.664 uW | tt | missed | column 15 extracted, the rest schematic | CI-12 |
| VDD less the lowest level of the critical column's high bitline during writes (review F1) | at most 100 mV | 63.246 mV | ff_hot | met | column 15 extracted, the rest schematic | CI-12 |
| rise of the floating rail from the plates' fall to the array wordline's fall while 16 cells flip, over the depth, code 7 (review F2, D1) | at most 25 % | 76.7 % | ss_cold | missed | schematic (replica, row 15 of the array, the flip cell) | CI-12 |
| the array's V_low less the replica's (from its start at TAP) at the same code on the same die: the array gets the assist the calibration certified (review D1) | at least -10, at most 10 mV | -10.98 mV | ff_hot | missed | schematic (replica, row 15 of the array, the flip cell) | CI-12 |
| NBL where FOOT falls through VDD/2 in the writes of row 15 that flip all 16 bits: the level the boost starts from, against the replica's start at TAP (review D2) | at least -3, at most 3 mV | 1.296 mV | fs_hot | met | schematic (replica, row 15 of the array, the flip cell) | CI-12 |
| the last of the locked code's plates falling through VDD/2 ahead of WL15 rising through VDD/2 (review D2): WLEN's write term waits for BOOST, and the wordline follows WLEN through five gates (ctl_wlen, the decoder's two WLEN buffers, its NAND3 and driver) where the plates follow BOOST through three | at least 0.5 ns | 0.3689 ns | fs_hot | missed | schematic (replica, row 15 of the array, the flip cell) | CI-12 |
| TAP against its settled value at FOOTR falling, every trial (review F3) | at most 5 mV | 4.0746 mV | fs_hot | met | schematic (control, FSM gates, replica, critical row path) | CI-12 |
| calibration locks below the top code with no flag (review F4) | at most 0 flag | 0 flag | tt | met | schematic (control, FSM gates, replica, critical row path) | CI-12 |
| calibration locks below the top code with no flag on the write-worst die (review R1) | at most 0 flag | 0 flag | fs_hot vdd=1.14 | met | schematic (control, FSM gates, replica, critical row path) | CI-12 |
| at least one guard code left on the write-worst die (review R1) | at most 6 code | 5 code | fs_hot vdd=1.14 | met | schematic (control, FSM gates, replica, critical row path) | CI-12 |
| at least one guard code left at sf_cold (review F4) | at most 6 code | 1 code | sf_cold | met | schematic (control, FSM gates, replica, critical row path) | CI-12 |
| the replica's boosted window (wordline high, plates down) against the critical row's (review R5, F6) | at most 10 % | 4.1826 % | sf_cold | met | schematic (control, FSM gates, replica, critical row path) | CI-12 |
| calibration cycles less the RTL's contract of 3 + steps (review R6) | at least 0, at most 0 cycles | 0 cycles | tt | met | schematic (control, FSM gates, replica, critical row path) | CI-12 |
| TAP's move under a 20 mV supply droop during a trial from TAP (review R8) | at most 5 mV | 1.2207 mV | fs_hot | met | schematic (control, FSM gates, replica, critical row path) | CI-12 |
| code 7 still reaches -160 mV on the least-boost die (review F10) | at most -160 mV | -192.7 mV | sf_cold | met | column 15 extracted, the rest schematic | CI-12 |
| sigma of the flip point, write 0 (budget, review F9), the flip cell of each of the BLM rows' dies | at most 22 mV | 13.397 mV | sf_cold, sigma of 200 samples | met | schematic (replica, row 15 of the array, the flip cell) | CI-12 |
| sigma of the flip point, write 1 (budget, review F9), the flip cell of each of the BLM rows' dies | at most 22 mV | 13.686 mV | sf_cold, sigma of 200 samples | met | schematic (replica, row 15 of the array, the flip cell) | CI-12 |
| BLM mu/sigma of write 0 (direction 0) on the write-worst die at the low supply and hot, after its own calibration (review R1) | at most 0.1666667 | 0.090129 | fs_hot vdd=1.14, sigma/mean of 50 samples | met | schematic (replica, row 15 of the array, the flip cell) | CI-12 |
| BLM of write 0 (direction 0) above zero on average on the write-worst die at the low supply and hot (review R1) | at least 0 mV | 167.33 mV | fs_hot vdd=1.14, mean of 50 samples | met | schematic (replica, row 15 of the array, the flip cell) | CI-12 |
| BLM mu/sigma of write 1 (direction 1) on the write-worst die at the low supply and hot, after its own calibration (review R1) | at most 0.1666667 | 0.090273 | fs_hot vdd=1.14, sigma/mean of 50 samples | met | schematic (replica, row 15 of the array, the flip cell) | CI-12 |
| BLM of write 1 (direction 1) above zero on average on the write-worst die at the low supply and hot (review R1) | at least 0 mV | 163.4 mV | fs_hot vdd=1.14, mean of 50 samples | met | schematic (replica, row 15 of the array, the flip cell) | CI-12 |
| sigma of the flip point on the write-worst die of this kit: fs (slow nfet, fast pfet) at 1.14 V, 70 C | at most 22 mV | 13.929 mV | fs_hot vdd=1.14, sigma of 200 samples | met | schematic bitcell | CI-12 |
| BLM of the other write direction held to the same limit (second review, case 2) | at most 0.1666667 | 0.057028 | ss_cold, sigma/mean of 200 samples | met | schematic (replica, row 15 of the array, the flip cell) | CI-12 |
| BLM of the other write direction above zero (second review, case 2) | at least 0 mV | 233.84 mV | ss_cold, mean of 200 samples | met | schematic (replica, row 15 of the array, the flip cell) | CI-12 |
| the lower of the two directions above zero on average, as the plan's definition asks | at least 0 mV | 229.13 mV | ss_cold, mean of 200 samples | met | schematic (replica, row 15 of the array, the flip cell) | CI-12 |
| largest departure of either bank's depth per code from the model's line dV(c) = VDD c Cu / (C_F + 7 Cu + C_par); a half-size unit gives about 15 mV, the replica's rail bends by up to 2 mV at code 7 on the cold dies | at most 5 mV | 0.53 mV | tt | met | real-number model against transistors (column 15 extracted) | CI-12 |
| the far cell written at code 7 and read back, both values, through the extracted column | at most 0 errors | 0 errors | tt | met | extracted column_core | CI-12 |
<!-- rows: end -->

## 7. Margins

The following table gives the margin left on the binding rows that are closest to their limits.

| row | limit | result | margin | run |
|---|---|---|---|---|
| read_access, ss_cold | at most 10 ns | 7.614 ns | 2.39 ns (24 %) | CI-12 |
| read_access_macro, ss_cold (project: the whole macro, converged) | at most 10 ns | 7.445 ns | 2.56 ns (26 %) | /tmp/s16/r_F |
| power, tt | at most 60 uW | 59.66 uW | 0.34 uW (0.6 %) | CI-12 |
| nbl_rail, ff_hot | at least -250 mV | -233.7 mV | 16.3 mV | CI-12 |
| blm_mu_sigma, worst die (fs, 1.14 V, 0 C) | at least 6 | 11.8 (mean 170.8 mV) | 5.8 | CI-12 |
| rsnm_mu_sigma, worst (sf_cold, 1.14 V) | at least 6 | 41.4 (mean 253.1 mV) | 35.4 | CI-12 |
| sense room, sf_cold (project, outside CI) | at least 6 sigma | 10.6 sigma (mean 114.9 mV) | 4.6 sigma | /tmp/s9/sense/sf (not rerun on the read path of 2026-12-27; SAE follows the wordline by 1.34 ns at ss_cold before and after it, runs /tmp/s16/base and r_F) |
| BLM after drift, the thinnest direction: calibrated at 1.14 V, 0 C, written at 1.14 V, 70 C, fs, write 1 (project, outside CI) | at least 6 | 6.86 (mean 114.7 mV, 200 dies) | 0.86 | `make drift`'s cold_hot, 2026-12-26 |
| cal_cycles | at most 40 | 14 (fs, 1.14 V, 70 C) | 26 cycles | CI-12 |

![BLM normal-probability plot at the worst corner](img/blm_normal.png)

![Read butterfly at tt](img/butterfly.png)

## 8. RTN guardband

The code is chosen once, at start-up, on eight replica cells whose traps hold whatever state they
hold then; the array's cells are written later with theirs in any state. The guardband is the
share of BLM that covers the worst combination: every active trap of the replica cells in the
state that eases their write when the code is chosen, and every active trap of the written cell
in the state that hardens it. It was found by a Monte Carlo over 10^7 dies (`make rtn`, seed
16, 2026-12-26) on each device's threshold sensitivities measured on transistors, through the
calibration's code quantisation and the BLM measured on the final control (the blm bench's dies
of section 5 and at fs, 1.14 V, 0 C, their codes at 0 C from the same replica bench); its linear model was checked in SPICE on the lowest die of
each of the first cut's two cases, within 2.2 % (design notes of the RTN guardband, section 6;
those spot checks were not rerun on the final control's dies).

The trap model takes the pessimistic end of each range: 1e10 active traps per cm2 of gate (an
assumption of the design: no measured density of this kit's generation was found; the figures
across 1e8 to 1e10 /cm2 are in the notes, section 5.3), a step of eta q / (C_ox W L) with mean
eta 4 and a lognormal body with a generalised Pareto tail (the form of "The Effects of
Variability on Write Stability in SRAM at Low Supply Voltage", doctoral thesis, University of
Tokyo, 2016, section 4.2.3), and the kit's thickest thin oxide, 4.30 nm. RTS's dependence on
access history and temperature ("Impact of Random Telegraph Signaling Noise on SRAM Stability",
Toh, Liu and Nikolic) is covered by holding every trap in its worst state, whatever its history.

The following table gives the macro's failing probability (256 bits, the write-worst fs die)
without and with RTN against that of BLM mean over sigma 6, 5.05e-7, and the guardband: the BLM
shift that gives the macro without RTN its failing probability with RTN.

| calibrated at (fs) | written at (fs) | codes locked | P(macro fails), no RTN | with RTN | guardband | held |
|---|---|---|---|---|---|---|
| 1.14 V, 0 C | 1.14 V, 0 C | 3 or 4 | 6.0e-36 | 5.0e-27 | 21.0 mV | yes |
| 1.14 V, 0 C | 1.14 V, 70 C | 3 or 4 | 2.5e-13 | 2.5e-8 | 20.6 mV | yes |
| 1.32 V, 0 C | 1.14 V, 0 C | 3 | 5.7e-35 | 6.7e-24 | 28.7 mV | yes |
| 1.18 V, 0 C | 1.14 V, 70 C | 3 or 4 | 1.2e-14 | 2.1e-8 | 23.6 mV | yes |
| 1.23 V, 0 C | 1.14 V, 70 C | 3 or 4 | 3.5e-14 | **1.9e-6** | 31.5 mV | **no** |
| 1.32 V, 0 C | 1.14 V, 70 C | 3 | 2.7e-8 | **8.4e-4** | 26.4 mV | **no** |

The guardband covers the written cell's own traps (16 to 17 mV on average) and the code the
replica's traps save (15 to 60 % of the dies lock one code lower). Calibrated where it is
written, or with the supply fallen alone, or warmed alone, or warmed 70 C with the supply 40 mV
lower, the part keeps the criterion by decades. Warmed 70 C with the supply 90 mV or more lower than at calibration, it does not: the
replica's traps move 16 to 60 % of the dies one code down at a code that leaves BLM mean over
sigma 5.9 to 6.5 there, and the array's traps take their 38 mV on top. The design does not
yet hold that pairing, so the system must recalibrate (RST_N, section 2; the data is kept)
whenever the supply has fallen more than 40 mV below its level at the last calibration and the
die may have warmed since; a supply fall alone, or a temperature rise alone, needs none. The
measured points are those of the table (the 1.18 V and 1.23 V points on 100 fs dies each, `make
drift`'s ends_low and ends_mid); between 40 and 90 mV of fall, and at a rise of less than 70 C
with a fall above 40 mV, nothing was measured, so the rule takes the measured holding point as
its bound.

Read SNM loses, from the same traps in the state that lowers its smaller lobe, 10.8 mV on
average and 22.2 mV with probability Phi(-6) at sf, 1.14 V, 0 C (21.8 mV at 1.32 V): mean over
sigma 41.4 becomes 37.8 with that loss taken off every cell.

## 9. Not met

The following rows are not met or not built; each stands in `signoff/pending` with its reason.

| row | limit | best figure | reason |
|---|---|---|---|
| rail_rise7 (project, review F2, D1) | at most 25 % | 76.7 % ss_cold, 73.5 % sf_cold (CI-12) | at a fixed code the rise over depth is the flipping row's charge and the pull-ups' current over the bank's coupling; one attempt (the chained head) |
| vlow_match (project, review D1) | within 10 mV | -10.98 mV ff_hot; -2.1 to +7.4 mV elsewhere (CI-12) | at ff_hot the array gets more assist than the replica certifies: the trial from TAP flips later and its rail rises longer; one attempt (the chained head) |
| plate_lead (project, review D2) | at least 0.5 ns | 0.369 ns fs_hot; 0.86 to 2.97 ns elsewhere (CI-12) | on the fs die at 1.32 V the wordline's PMOS-driven rise is fast and the plates' NMOS-driven fall slow; one attempt (the chained head) |
| power_budget (project, review R7) | at most 30 uW | 59.66 uW (CI-12) | the columns and the decoder alone draw 32.8 uW at 20 MHz |
| RTN guardband (specification's later work) | P(macro fails) within that of BLM mean over sigma 6 | 1.9e-6 (fs, 1.23 V, 0 C to 1.14 V, 70 C), 8.4e-4 (from 1.32 V) against 5.05e-7 | section 8: the system recalibrates instead |
| CI time (issue) | 120 min; 240 CPU-min | 139 min, 806.5 CPU-min on seven jobs (CI-12, a day of about half CI-10's speed); 76.5 min, 400.5 CPU-min (CI-10) | the blm dies' replica decks (their steps follow the replayed lines' breakpoints) and the transients' 0.25 ns step ceiling |
| word-line-method monitor | | not built | later work of the specification |

## 10. Layout

The critical column (column_core: 16 bitcells, precharge, write driver, sense amplifier and the
NBL bank with C_F) is drawn by `layout/column_core.tcl` from the kit's device generators; it
passes DRC (KLayout and Magic) and LVS, and its extracted netlist (capacitance only) runs the
pattern and the read access at every corner. The rest of the array is schematic with wire loads.

![The drawn critical column](img/column_core.png)

## 11. Views

The macro comes with these views.

| view | file | judged by |
|---|---|---|
| transistor netlist | `cells/erdon.spice` and one file a block in `cells/` | the sign-off's rows, every corner |
| drawn critical column | `layout/column_core.tcl` (build/layout/column_core.gds) | DRC, LVS, extraction (`signoff/column.toml`) |
| calibration FSM | `rtl/erdon_cal.sv`, its gates `cells/erdon_cal.spice`, routed by `flow/` | logic_bench, logic_reset, flow rows |
| real-number model | `rtl/erdon_model.sv` | model_code, model_access (`make model-check`) |
