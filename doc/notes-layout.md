# ERDON design notes: the drawn leaves

## 1. What is drawn

Each leaf is a Magic Tcl script under `layout/` that places the kit's device generators
(`magic::gencell sky130::...`, li on the terminals only) and draws its own wiring; `make leaves`
writes build/layout/CELL.gds and signs off `layout/leaves.toml` (`signoff run layout/leaves.toml
-j 2`): DRC, LVS and extraction of every cell, and a bench each on the extracted bitcell,
precharge, sense amplifier and write driver at tt, ss_cold and ff_hot. The table below gives each
leaf's figure CELL.area_um2 (the drawn extent, implants and wells included) and its pitch.

| Leaf | Pitch (um) | area_um2 | DRC (KLayout, Magic) | LVS |
|---|---|---|---|---|
| bitcell | 3.90 x 3.70 (14.43 um2 in a column) | 16.77 | 0, 0 | match |
| precharge | 3.90 x 4.00 | 16.89 | 0, 0 | match |
| sense_amp | 13.75 x 6.77 (latch 3.90 wide at the bitcell's pitch) | 101.34 | 0, 0 | match |
| write_driver | 11.10 x 7.21 | 86.69 | 0, 0 | match |
| nbl_caps (the bank's 7 MIM units, 2 dummies) | 94.16 x 12.75 | 1200.54 | 0, 0 | match |
| nbl_bank (footer, plate drivers, MIM row, C_F) | 127.74 x 59.23 | 7566.0 | 0, 0 | match |
| bitcell_col16 (tiling check) | 3.90 x 59.20 | 232.99 | 0, 0 | match |

Run: `make leaves`, 2026-12-24 20:47 UTC, run folder build/signoff/leaves (SIGNOFF PASS leaves),
with the merged schematics: precharge pull-ups 2.0 um and equaliser 0.42 um, the write driver's
hold PMOS 2.0 um, the sense amplifier's output stage widened, the NBL bank doubled (7.5 um MIM
units, C_F as two 28.28 um squares). The cells' schematics in cells/ are the main branch's.

Each leaf's script also writes build/layout/CELL.pins for the column's assembly: a first line
`bbox X1 Y1 X2 Y2`, the cell's extent in um read from its GDS (implants and wells included, the
same extent as the figure area_um2), then one line a port, `NAME LAYER X Y`, the label's layer and
position in um as the script passes them to `pin`. The main branch's column_core script, run on these leaves in a scratch
folder (/tmp/run-helperC, `LAYOUT_OUT` set, plain Magic, 20:54), assembles them with 0 Magic
errors; a scratch sign-off configuration holding only that GDS, against the main branch's
column_core and column schematics with these leaves' schematics, gives KLayout DRC pass and LVS
match, 184 devices and 31 ports (`signoff run cc.toml --only lvs`, then `--only drc`). That
configuration is not part of the repository.

## 2. Bitcell

The halves mirror about the cell's vertical centre line: the two pull-downs share their VSS
diffusion and contact, the two pull-ups their VDD diffusion and contact. The pass gate (0.6 um)
and the pull-down (1.0 um) differ in width, so their common node is one diffusion with a step
0.34 um from the pass gate's poly and two contact columns. Each inverter's PD and PU polys are one
line, aligned on their inner edges (0.30 and 0.15 um long). The cross-coupling is point-symmetric:
q runs on li under the NMOS row's top to PDR/PUR's gate contact, qb on li over the PMOS row's
bottom to PDL/PUL's gate contact, and each node's drains join on metal1. BL and BLB are
metal2 columns, WL, VDD and VSS metal1 rows; the taps sit under the rails on the cell's edges, so
a column mirrors every other cell in Y and shares rails, taps and wells.

The bench `layout/cell_read.sp` starts the extracted cell at q = 0, raises WL with both bitlines
held at VDD and reads BL's current and q at 5 ns. The table below gives its figures
(`signoff sim layout/leaves.toml cell_read --corner C`); the row cell_iread asks for the 19 uA of the
cell's sizing note, cell_read_flip for no flip.

| Corner | read current (uA) | q during the read (mV) | flips |
|---|---|---|---|
| tt | 30.5 | 88 | 0 |
| ss_cold | 21.2 | 72 | 0 |
| ff_hot | 46.5 | 115 | 0 |

At ss_cold the schematic gives the same 21.2 uA (`--schematic`): at DC the drawn cell adds only
wiring capacitance.

## 3. Precharge

The two 2.0 um pull-ups share their VDD diffusion and contact at the cell's centre line; the 0.42 um
equaliser sits below them on the same line, and one poly runs through all three gates to the PCHB contact under
the equaliser. Each drain reaches the bitcell's metal2 column on its own metal1 strip, so BL and BLB
see the same wiring.

The bench `layout/pch_restore.sp` starts BL at the assisted -250 mV with 30 fF on each bitline
and times BL's return to VDD - 10 mV from PCHB's fall; the row pch_restore asks for the 30 ns
precharge window. The table below gives its figures on the extracted cell
(`signoff sim layout/leaves.toml pch_restore --corner C`).

| Corner | restore (ns), 1.0 um pull-ups | restore (ns), 2.0 um pull-ups |
|---|---|---|
| tt | 1.47 | 0.84 |
| ss_cold | 2.61 (schematic 2.53) | 1.52 (schematic 1.47) |
| ff_hot | 0.91 | 0.52 |

The second column is from `make leaves` at 20:47 with the schematic column from `signoff sim
layout/leaves.toml pch_restore --corner ss_cold --schematic`. The pull-ups grew upwards from the
PCHB poly line, so the cell is 1.0 um taller.

## 4. Sense amplifier

One NMOS row (diffusion tops aligned) and one PMOS row (bottoms aligned) with a channel of five
metal1 tracks between them; a gate reaches its net's track on poly, a drain on metal2, a source
its rail on li, and the taps run along both edges. The latch is mirrored about the cell's centre
line at the bitcell's width: one NMOS strip sa | LN1 | tail | TL | VSS | TL | tail | LN2 | sab, the
2.0 um tail drawn as two 1.0 um fingers about the centre so the strip keeps one width and the
tail current splits evenly between the halves; the latch PMOS share their VDD contact, and the
isolation PMOS sit under the BL and BLB metal2 columns. The output stage flanks the latch
mirrored where it touches it: the x and y inverters on either side, the SAE NANDs R and S beyond
them; the NAND SR latch and the buffer (two fingers each side of Q) run on to the right, so only
the latch is at the column pitch. sa and sab take different tracks (t3, t4) of equal length;
extracted wiring 3.0 fF on sa and 2.8 fF on sab (build/signoff/leaves/netlists/sense_amp.spice).

The bench `layout/sa_split.sp` reads a 260 mV split (the plan's smallest split at SAE, 6 sigma of
the latch offset plus 50 mV) three times (1, 0, 1) into 20 fF on Q, on the extracted netlist.
The table below gives its figures (`signoff sim layout/leaves.toml sa_split --corner C`, and with
`--schematic` for the schematic column).

| Corner | errors | SAE to Q, extracted (ns) | SAE to Q, schematic (ns) |
|---|---|---|---|
| tt | 0 | 1.28 | |
| ss_cold | 0 | 2.52 | 1.63 |
| ff_hot | 0 | 0.69 | |

SAE to Q has no budget in the plan; the row sa_delay (at most 1 ns) is a stretch row and misses at
tt and ss_cold. The extraction adds 55% at ss_cold. Most nets of the output stage carry 1.6 to 3.9 fF
of wiring against minimum (0.42 um) PMOS, so the NANDs and the SR latch slow down. The first
placement had the y inverter at the far end of the row (sab 8 um longer than sa) and gave the same
2.52 ns, so the latch's own wiring is not the cause. The stages, timed from SAE's rise to each
net's half-supply crossing at ss_cold (the bench's run.sp with measures added, plain ngspice)
are given in the table below.

| Net | extracted (ns) | schematic (ns) |
|---|---|---|
| sa falls | 0.11 | 0.09 |
| x rises | 0.54 | 0.35 |
| rb falls | 0.93 | 0.55 |
| qbi rises | 1.73 | 1.07 |
| qi falls | 2.29 | 1.46 |
| Q falls | 2.52 | 1.63 |

The slowest step is qbi: the 0.42 um PMOS of the NAND P = !(rb qi) drives the output buffer's
1.0 / 2.0 um gates and 2.5 fF of wire, 0.8 ns of the 2.5. Widening XP3/XP4 and XQ3/XQ4, or a
smaller first buffer stage, is a schematic change (cells/sense_amp.spice), left to the lead.

The merged schematic widens the output stage: the x and y inverters 0.84 / 1.68 um, the NANDs'
NMOS 1.68 um and PMOS 0.84 um. Both rows grew by 0.68 um (NMOS tops at 2.18 um, PMOS bottoms at
4.62 um) so a 1.68 um device fits between the channel and its rail; the placement, tracks and
metal are unchanged, and the cell is 13.75 x 6.77 um. Extracted wiring over all nets 25.3 fF
(22.9 fF before). The split bench on the redrawn cell gives the figures in the table below
(`make leaves` at 20:47; schematic column from `signoff sim layout/leaves.toml sa_split --corner
ss_cold --schematic`).

| Corner | errors | SAE to Q, extracted (ns) | SAE to Q, schematic (ns) |
|---|---|---|---|
| tt | 0 | 0.90 | |
| ss_cold | 0 | 1.62 | 1.31 |
| ff_hot | 0 | 0.54 | |

sa_delay still misses at ss_cold (1.62 against at most 1 ns, a stretch row); the extraction now
adds 24% instead of 55%.

## 5. Write driver

Drawn on the sense amplifier's rows and channel (the helpers are shared in `layout/lib.tcl`). NBL
is a metal1 rail 0.5 um above the VSS rail; the NMOS whose sources see NBL reach it on li and a
contact, the VSS sources pass under it on li to the tap. Each 3.0 um driver is two 1.5 um fingers
with NBL on both outer contacts and its bitline in the middle, so the bitline's junction is one
contact's worth. The PMOS hold devices have no NMOS under them, so their gates (nb, na) and the
drivers' (ga, gb) never share a column. The cell is not at the bitcell's pitch.

The bench `layout/wd_write.sp` writes a 0 then a 1 onto 30 fF bitlines with NBL held at VSS (the
precharge, extracted too, restores both lines between the writes). The table below gives the low
bitline's fall from WEN to 10% of VDD and the held bitline's sag
(`signoff sim layout/leaves.toml wd_write --corner C`).

| Corner | fall (ns), 1.0 um hold | sag (mV), 1.0 um hold | fall (ns), 2.0 um hold | sag (mV), 2.0 um hold |
|---|---|---|---|---|
| tt | 0.45 | 13 | 0.47 | 18 |
| ss_cold | 0.77 (schematic 0.55) | 11 (schematic 8) | 0.80 (schematic 0.58) | 15 (schematic 13) |
| ff_hot | 0.28 | 17 | 0.29 | 23 |

The 2.0 um columns are from `make leaves` at 20:47 (schematic: `signoff sim layout/leaves.toml
wd_write --corner ss_cold --schematic`); the hold PMOS are drawn at 2.0 um and the cell is 1.0 um
taller (11.10 x 7.21 um). In this bench, with NBL held at VSS, the wider hold devices make the
sag worse, 13 to 18 mV at tt. The held line's lowest point comes 1.2 ns after WEN, while the hold
device's gate is still switching; the doubled gate-to-drain overlap coupling is the likely cause,
not checked by a run. The 2.0 um is sized for the far bitline at the hot corners with the
assist's deeper rail, which this bench does not set up.

wd_sag (at most 100 mV, the plan's far-bitline row) holds. wd_fall is the sizing note's "under
0.5 ns", which names no corner, so it is a stretch row; it misses at ss_cold, where the extraction
adds 39% (ga and gb each drive two 1.5 um fingers through a track and a metal2 riser).

## 6. NBL bank

The first two paragraphs give the first cut (5 um units, one 28 um C_F, `make leaves` at
20:05); the third, the bank as drawn now.

The seven 5 x 5 um cap_mim_m3_1 units sit in one row, D C2 C1 C2 C0 C2 C1 C2 D: the centroid of
each code weight (1, 2, 4 units) is the centre unit's, so a linear gradient of MIM capacitance
across the row cancels in every ratio dV(c) depends on, and the two end dummies (both plates on
NBL; the LVS drops them as shorted) give every unit the same neighbours. Top plates go up on
metal4 to one NBL line, bottom plates down on metal4 to their code line on metal3 (P0, P1, P2).
Extracted wiring: 58.9 fF over all nets (figure nbl_caps.wiring_fF). The row is drawn by one
procedure (`caprow` in `layout/lib.tcl`); the check cell `nbl_caps` (its own schematic in
`layout/`) holds it alone, and `nbl_bank` uses it whole.

The bank (`layout/nbl_bank.tcl`) puts its footer and plate drivers on one row-and-channel strip as
the write driver does, with NBL on a metal1 rail above VSS: footb and gf inverters, the 16 um
footer as 16 fingers of 1.0 um (NBL and VSS contacts alternating), and per code bit a NAND and two
inverters whose last stage is 1, 2 or 4 fingers of 1.0 um NMOS / 2.0 um PMOS, so every unit sees
the same driver. The MIM row lies over the strip (metal3 and metal4 over metal1 and metal2); each
plate driver's output rises on metal2 to its code line. The NBL rail reaches the row's NBL line
through a via stack and a metal4 line at the left edge. C_F (28 x 28 um) sits 1.9 um right of the
row's last unit; the NBL line runs on into its top plate, and its bottom plate comes down its
contact strip to the VSS rail. Extracted wiring on NBL, summed from the extracted netlist
(build/signoff/leaves/netlists/nbl_bank.spice, `make leaves` at 20:05): 111 fF, against the
schematic's estimate of 0.45 pF for C_par with all 16 columns' bitlines and junctions; p0, p1,
p2: 15.7, 23.5, 32.3 fF.

The merged schematic doubles the bank. The MIM units are 7.5 x 7.5 um on a 10.60 um pitch (the
same 3.10 um edge to edge, capm.11), and `caprow` takes the unit's size; the row is 94.16 um long
and the NBL line 1.2 um over the units. The plate drivers' first inverters are 0.84 / 1.68 um
(bit 2 as two fingers), and their last stages 2, 4 and 8 fingers of 1.0 / 2.0 um, two fingers for
each unit they drive; one procedure (`platedrv` in `layout/nbl_bank.tcl`) draws a driver from its
NAND's position and its finger counts, and the several outputs of a last stage join on their code
line. C_F is two 28.28 um squares (the kit's MIM is at most 30 um a side; together the 1600 um2
of the schematic's 40 x 40 um). The second stands on the first, 1.5 um above it: beside it, the
NBL metal4 would have had to cross the first's bottom-plate strip on metal4 (VSS). Stacked, the
top plates join on a metal4 strip at their left and the bottom-plate strips on their right, and
only the first's comes down to the VSS rail. The bank is 127.74 x 59.23 um. Extracted coupling
summed over each net (build/signoff/leaves/netlists/nbl_bank.spice, `make leaves` at 20:47): NBL
211 fF, p0 22.9, p1 36.7, p2 53.3 fF.

Stacking leaves the bank's upper left empty (127.74 x 59.23 um, 7566 um2). Side by side, with
NBL taken over the first C_F's top edge on metal4 (0.38 um above the end of its bottom-plate
strip), the bank would be about 160 x 30 um, 4800 um2; not drawn in this cut. Both are wider than
the 16 columns (62.4 um), so the macro's floorplan decides which.

The drawn sense amplifier and NBL bank (KLayout, `layout/png.py build/layout/CELL.gds
doc/img/CELL.png W H`):

![sense amplifier](img/sense_amp.png)

![NBL bank](img/nbl_bank.png)

## 7. Failures met

- Poly contact against the PMOS row. Symptom: Magic, "poly contact spacing to P-diffusion < 0.235
  (licon.9 + psdm.5a)", 6 errors. Cause: the rule to p-diffusion is 0.235 um, not the 0.19 um of
  licon.14 used for the gap; the qb contact sat 0.19 um below the PMOS row. Fix: the PMOS row
  moved up 0.05 um (centre 2.86 um).
- Tap contacts. Symptom: Magic, mcon.2 (spacing < 0.19) and licon.7 (tap enclosure < 0.12 in one
  direction). Cause: tap contacts on a 0.34 um pitch, the licon pitch, while mcon needs 0.36 um;
  the tap ended 0.105 um past the last contact. Fix: contacts at 0.36 um pitch, tap 1.2 um long.
- Tiling LVS. Symptom: bitcell_col16 "port VDD lacks 28 pfet_01v8 body", 7 unmatched wells.
  Cause: a mirrored pair of cells shares one n-well and one VDD rail, so the 16-cell column has 8
  separate VDD rails joined only by the array's edge straps. Fix: every rail labelled, and
  `joined = ["VDD", "VSS"]` on the check cell.
- Precharge drain strips. Symptom: Magic, met1.5 (metal1 overlap of mcon < 0.06 in one direction),
  16 errors. Cause: the strips ended 0.045 um past the contact. Fix: 0.06 um past it.
- Sense amplifier, first draw: 162 Magic errors. (a) met2.5, 144: metal2 ended flush with the via
  at both ends; fix: 0.03 um past it. (b) poly.2, 20: gate contacts of neighbouring gates on
  neighbouring tracks (0.40 um pitch) came 0.18 um apart corner to corner; fix: 0.46 um track pitch.
  The same rule caught 0.03 um notches where a bridge between two contacts of one net was thinner
  than the contacts' poly, and where a PMOS gate of 0.3 um met a 0.15 um line; fix: bridges as
  tall as the contacts, lines as wide as the gate. (c) diff/tap.10 and licon.7: the taps' ends
  0.15 um from the well edge and 0.115 um past the last contact; fix: 0.2 um and 0.17 um.
  (d) nwell.2a: 0.06 um slivers between the generators' own wells and the drawn well; fix: the
  drawn well starts below them. LVS matched at the first run after DRC.
- Write driver: pex "the port BL has no label on a drawn shape of the top cell". Cause: the
  BL and BLB labels sat 5 nm above the end of their metal2. Fix: labels moved onto the metal2.
- MIM row: Magic capm.11 (MIM to unrelated metal3 < 1.34 um), 17 errors. Cause: units on a
  7.30 um pitch left 0.64 um from one unit's bottom plate to the next unit's MIM, and the code
  lines sat 0.95 um under the MIMs. Fix: 8.10 um pitch, code lines from 1.5 um under the row.
- Pins file, first cut. Symptom: bbox of bitcell from -0.17 um at the bottom, KLayout's extent of
  the same GDS from -0.27 um (every cell with a p-tap). Cause: Magic's cell box holds only its own
  layers; the p and n implants are grown on GDS output, 0.1 um past the taps. Fix: the bbox is
  read from the written GDS (`gdsbox` in `layout/lib.tcl`); all seven cells agree with KLayout.
- Pins file, second cut. Symptom: no .pins written, yet `make layout` passed and printed DRC 0.
  Cause: the Tcl `binary scan` field `C` does not exist (`c` is the byte); Magic in batch mode
  exits 0 after a script error, and the error came after the DRC line. Fix: `cu`; the logs are
  now grepped for "Error" after each edit.
- Pins against the assembly. Symptom: the main branch's column_core script, run on these leaves
  (a copy in /tmp/run-helperC with `LAYOUT_OUT` set, plain Magic), gave 20 Magic errors: met3.2
  (99 boxes) at every leaf and 14 "can't abut or partially overlap between subcells" at the bank.
  Cause: the assembly runs a metal3 jumper left from each pin at the pin's height and sets its
  VSS/VDD via 0.6 um left of the pin. NBL's pins (metal1, 0.5 um over VSS) put their jumpers
  0.1 um from VSS's; BLB's pin at BL's height put BLB's jumper, raised 0.6 um by the assembly,
  0.2 um from BL's via; the bank's NBL via stack sat on the VSS jumper's path; and a supply via
  0.6 um left of the precharge's VDD pin would have landed on the BL column. Fix: NBL's pins on
  metal2 0.7 um above the rail (a via1 and a riser; the bank's via stack moved 1.5 um up), BLB's
  pins 0.3 um above BL's, the supply pins where the via lands clear of the bitline columns
  (precharge VDD at x = 0.6, sense amplifier VDD and VSS at x = -2.4). The same run then gave
  0 Magic errors; `make leaves` at 20:55 SIGNOFF PASS leaves with the same figures.
