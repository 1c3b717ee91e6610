* ----------------------------------------------------------------------------------------
* control: input registers, the self-timed access sequence of the array and the replica
* column, and the CODE_MAIN register (kit standard cells, hand-written timing chain)
* ----------------------------------------------------------------------------------------
* The sequence runs from RUN, a flop set at CLK rising when there is an operation and cleared
* by the chain's last tap (tap 8 in a read), so no clock phase has to outlast it (review R9).
* The chain taps nK (K half-units, odd taps inverted) give windows P(i,j), high from tap i to
* tap j; every window is also gated by RUN, since at the clear all taps return to rest at once.
*   read : PCHB off from RUN_RD; WL from RUN_RD and PCHB off until SAE; SAE from the wordline's
*          copy rising until RUN_RD falls
*   write: PCHB off from RUN; WEN P(2,12); FOOT off P(4,12); BOOST P(5,12); WL P(7,11)
* Both ends of a write are chained on the signals themselves, so the order holds at any corner.
* Head (review D2): FOOT goes off only once WEN has been high for the rail's drain (ctl_drain),
* BOOST rises only once FOOT is off, the wordline opens only once BOOST is up.  Tail: BOOST
* falls only after the wordline's copy has fallen (review R5), FOOT comes on only after BOOST
* has fallen, WEN falls only after FOOT is on, precharge returns only after WEN fell.
* The wordline's copy (ctl_wlpath) is the decoder's path from WLEN to one wordline with a
* wordline's load; the replica's RWL is driven through the same path, so the replica's boosted
* window (RWL high, plates down) is the array's (review F6, R5).
* One half-unit is 0.69 ns at tt, 1.39 ns at ss_cold, 0.45 ns at fs_hot (design notes).
* FCLK = !(CLK | RUN | DONE | RWEN): the FSM runs once CLK, the sequence and the replica's write
* have all ended, and stops once locked.
* ----- one half-unit of delay: an inverter charging a poly resistor into a MIM capacitor.  The RC
* (res_high_po 0.5 x 29 um, ~19 kohm with its heads; MIM 2 x 2 um, ~9 fF, with ~5 fF of the tap's
* gates) sets the delay, so it moves with the resistor's and capacitor's corners (about 3x between
* ss_cold and fs_hot) and not with the transistors' (an inverter chain moved 6x; design notes).
* The first cut's 7 kohm into 28 fF cost ~10 uW more at tt for the same delay (review R7).
* ctl_hodd ends on an odd tap (rest high, fires low), ctl_heven on an even tap (rest low).
.subckt ctl_hodd A Y RUN VDD VSS
XN x A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP x A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XR x Y VSS sky130_fd_pr__res_high_po w=0.5 l=29
XC Y VSS sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XB Y RUN VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* rest: with RUN low the tap returns high at once (~0.5 ns at ss_cold), bypassing the RC
.ends ctl_hodd
.subckt ctl_heven A Y RUNB VDD VSS
XN x A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP x A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XR x Y VSS sky130_fd_pr__res_high_po w=0.5 l=29
XC Y VSS sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XB Y RUNB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* rest: with RUN low the tap returns low at once
.ends ctl_heven
* ----- the decoder's path from WLEN to one wordline (cells/row_decoder.spice): its two WLEN
* buffers, a selected NAND3, the wordline inverter, and their loads
.subckt ctl_wlpath A Y VDD VSS ncell=32
XB1N b1 A VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XB1P b1 A VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=4.52 ps=4.52
XB2N b2 b1 VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XB2P b2 b1 VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* the other 15 rows' NAND3 inputs on the WLEN buffer
XB2LN VSS b2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 mult=15 m=15
XB2LP VDD b2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=15 m=15
* selected NAND3: both predecoded inputs high
XN1 r b2 x1 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XN2 x1 VDD x2 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XN3 x2 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XP1 r b2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XP2 r VDD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XP3 r VDD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIN Y r VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIP Y r VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* wordline load: ncell access gates (the bitcell's 0.6/0.45) and 0.4 fF of wire a cell
XWL VSS Y VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.45 ad=0.174 as=0.174 pd=1.78 ps=1.78 mult={ncell} m={ncell}
CWL Y VSS {ncell*0.2e-15}
.ends ctl_wlpath
* ----- the wordline enable: RUN_RD & !SAE & PCHB (read) or the write window P(7,11) & write, in
* two hand-sized stages (the kit's a32o took ~1.6 ns of the read access at ss_cold).  The read
* term waits for PCHB itself, so the wordline never opens on a bitline still precharged, nor
* before the address has settled (the decode path is shorter than PCHB's, measured at ss_cold)
.subckt ctl_wlen RUNRD NEND PCHB WW AWR BST WLEN VDD VSS
XA1 a RUNRD xa1 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XA2 xa1 NEND xa2 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XA3 xa2 PCHB VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XA4 a RUNRD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XA5 a NEND VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XA6 a PCHB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* read NAND3: series NMOS tripled against one PMOS
XB1 b WW xb1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XB2 xb1 AWR xb2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XB5 xb2 BST VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XB3 b WW VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XB4 b AWR VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XB6 b BST VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* write NAND3: the wordline opens only once BOOST is up (review D2); the plates follow
* BOOST by three gates, the wordline WLEN by the decoder's five
XC1 WLEN a xc1 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=4.52 ps=4.52
XC2 xc1 b VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=4.52 ps=4.52
XC3 WLEN a VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=4.52 ps=4.52
XC4 WLEN b VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=4.52 ps=4.52
* output NAND2: 1.68 um pull-ups drive the decoder's and the copy's first inverters (~10 fF)
.ends ctl_wlen
* ----- the sense enable, set by the wordline's copy and held until RUN_RD falls:
* SB = !((TRK | SAE) & RD), SAE = !SB.  SB also ends the read's wordline, so the bitlines stop
* at the split the latch needs (review R7).  When SAE only followed the copy, at sf_cold the
* copy's slow rise left a 1 ns pulse that peaked at 0.96 V and column 15 never set Q (control
* notes, failure 11)
.subckt ctl_sae TRK RD SAE SB VDD VSS
XN1 SB TRK xs VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN3 SB SAE xs VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN2 xs RD VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* set path TRK-RD: 2 um in series, as the NAND2 it replaces; the hold NMOS only keeps SB low
XP1 SB TRK xp VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP3 xp SAE VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP2 SB RD VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* RD's pull-up clears SB at the read's end; the series pair only holds SB high at rest
XON SAE SB VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XOP SAE SB VDD VDD sky130_fd_pr__pfet_01v8 w=10.0 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
* driver: 10 um pull-up raises the sixteen sense amplifiers' ~160 fF in ~0.4 ns at ss_cold (the
* kit's nand2_2 and inv_8 took 2 ns there)
.ends ctl_sae
* ----- the head of a write, chained on the signals (review D2), in hand-sized gates: the kit's
* gates have high-threshold PMOS, and on the slow-PMOS dies at 0 C their rising edges took 1.5
* to 2.6 ns each, so WEN came 5 ns after tap 1 and FOOT, BOOST and the wordline crowded into
* the window's end (control notes, failure 21)
* WEN's window P(2,12) = n2 & RUN (RUN ends on tap 12 in a write): tap 2, a half-unit after tap 1, so that the data
* registers (kit flops on the gated clock) have settled before the drivers open: from tap 1, on
* the hand-sized WEN, the replica's RD came 1.1 ns after RWEN at sf_cold (failure 21)
.subckt ctl_win2 N2 RUN Y VDD VSS
XN1 a N2 x1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN2 x1 RUN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XP1 a N2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP2 a RUN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* a = !(n2 & RUN), series NMOS doubled; Y = !a
XN3 Y a VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP3 Y a VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends ctl_win2
* the replica's data, RD = REQP | REQT1 registered: a hand OR2 whose 2 um pull-up drives the
* eight replica drivers (~40 fF); the kit's or2_1 moved RD 6.0 ns after CLK at sf_cold
.subckt ctl_or2 A B Y VDD VSS
XN1 o A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN2 o B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP1 o A p1 VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XP2 p1 B VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XN3 Y o VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP3 Y o VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends ctl_or2
.subckt ctl_nor3 A B C Y VDD VSS
XN1 Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN2 Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN3 Y C VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP1 Y A p1 VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XP2 p1 B p2 VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XP3 p2 C VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* a window's NOR3: the tap (A, the last input to move) next to the output; three 1.26 um PMOS
* in series, regular threshold
.ends ctl_nor3
* WEN = (W & AWR) | !FOOT: the window, held until the footer is on
.subckt ctl_wen W AWR FOOT WEN VDD VSS wn=3.0 wp=6.0
XN4 wb W x1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN5 x1 AWR VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XP4 wb W VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XP5 wb AWR VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN6 wi wb x2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN7 x2 FOOT VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XP6 wi wb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XP7 wi FOOT VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* wb = !(W & AWR), wi = !(wb & FOOT): the window or the footer off
XI1 wo wi VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XI2 wo wi VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XI3 WEN wo VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XI4 WEN wo VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
* driver: 6 um pull-up lifts the sixteen write drivers' inputs and the trunk (~90 fF) in
* ~0.4 ns at ss_cold
.ends ctl_wen
* ----- the rail's drain: Y rises once A has been high for the time the footer takes to return
* the rail from the bitlines' charge to within a few mV of VSS.  A long NMOS discharges a MIM:
* the delay follows the NMOS, as the footer's drain does (a poly RC half-unit did not: at fs,
* 1.14 V, 70 C it was 0.6 ns against a rail time constant of 0.5 ns)
.subckt ctl_drain A Y VDD VSS
XP dd A VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN dd A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 0.42 / 2.0 um: a few uA into the MIM below
XC dd VSS sky130_fd_pr__cap_mim_m3_1 w=2.7 l=2.7
* ~16 fF: 1.9 ns to VDD/2 at fs, 1.14 V, 70 C, where the rail's time constant is 0.5 ns; a
* 3.2 um plate (2.7 ns) left 0.3 mV there and cost the wordline 0.5 ns of its window
XIN Y dd VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIP Y dd VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends ctl_drain
* ----- FOOT = !((WF & DRN) | BST), with FOOTB = !FOOT for the boost's gate
.subckt ctl_foot WF DRN BST FOOT FOOTB VDD VSS
XN1 fi WF x1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN2 x1 DRN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN3 fi BST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP1 p1 WF VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XP2 p1 DRN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XP3 fi BST p1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XI1 FOOTB fi VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI2 FOOTB fi VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XI3 FOOT FOOTB VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI4 FOOT FOOTB VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 1 / 2 um: the bank's footer inverter and the head's gates (~15 fF)
.ends ctl_foot
* ----- BOOST = AWR & ((WB & FOOTB) | TRK): the plates fall only into a floating rail, and
* stay down until the wordline's copy has fallen
.subckt ctl_boost WB FOOTB TRK AWR BOOST VDD VSS
XN1 bi AWR x1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN2 x1 WB x2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN3 x2 FOOTB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN4 x1 TRK VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XP1 bi AWR VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XP2 bi TRK p1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XP3 p1 WB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XP4 p1 FOOTB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XI1 BOOST bi VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI2 BOOST bi VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 1 / 2 um: the bank's three plate NANDs, the wordline gate and the trunk (~25 fF)
.ends ctl_boost
* ----- the read path's flop, hand-sized in regular-threshold devices, cleared by RB low: the
* kit's flops have high-threshold PMOS, and at ss_cold their CLK to Q took 1.6 to 2.4 ns, a
* quarter of the read access; this one gives RUN_RD 0.94 ns after the CLK pin (control notes,
* failure 24).  Master and slave are static latches
* on transmission gates; RB clears both, so a clear released while CLK is high keeps Q low
.subckt ctl_dffr CLK D RB Q VDD VSS wq=2.0
XC1 ckb CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC2 ckb CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* ckb: the gates' other phase (four 0.42-0.84 um gates)
XR1 r RB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XR2 r RB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* master: m1 = D while CLK is low; m2 = !(m1 & RB), kept through mk = !m2 while CLK is high
XM1 D ckb m1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM2 D CLK m1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM3 m2 m1 xm VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM4 xm RB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM5 m2 m1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM6 m2 RB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* m2's NAND: series NMOS doubled to 0.84 um, so m2 holds the slave's input low against its keeper
XM7 mk m2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM8 mk m2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM9 mk CLK m1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM10 mk ckb m1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* slave: s1 = m2 while CLK is high; Q = !(s1 | !RB), kept through sk = !Q while CLK is low
XS1 m2 CLK s1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XS2 m2 ckb s1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* slave gate: 0.84 um on CLK itself passes m2's low as CLK rises, a stage before ckb falls, and
* overcomes the 0.42 um keeper
XQ1 Q s1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XQ2 Q r VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XQ3 Q s1 xq VDD sky130_fd_pr__pfet_01v8 w={wq} l=0.15 ad={0.29*wq} as={0.29*wq} pd={2*wq+0.58} ps={2*wq+0.58}
XQ4 xq r VDD VDD sky130_fd_pr__pfet_01v8 w={wq} l=0.15 ad={0.29*wq} as={0.29*wq} pd={2*wq+0.58} ps={2*wq+0.58}
* output NOR: two PMOS of wq in series raise Q in one stage (wq 2 um for RUN_RD's ~15 fF,
* 1 um for an address line's ~8 fF)
XK1 sk Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK2 sk Q VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK3 sk ckb s1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK4 sk CLK s1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends ctl_dffr
* ----- the precharge's gate, PCHB = RUN_RD | (RUN & EN_R) | WEN, hand-sized in regular-threshold
* devices.  A read turns the precharge off from RUN_RD, its own flop; the kit's a21oi_4 and
* inv_16 lifted PCHB 1.6 ns after RUN at ss_cold (control notes, failure 24)
.subckt ctl_pchb RUNRD RUN ENR WEN PCHB VDD VSS
XN1 pn RUN x1 VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN2 x1 ENR VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN3 pn WEN VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN4 pn RUNRD VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* pn = !(RUN_RD | (RUN & EN_R) | WEN): the read's 2 um NMOS pulls the driver's ~25 fF gate down
* in one stage; a write's terms have the whole head of the write to act
XP1 p1 RUN VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP2 p1 ENR VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP3 p2 WEN p1 VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP4 pn RUNRD p2 VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* series PMOS, 2 um: they return the precharge at the operation's end, off the access path
XIN PCHB pn VSS VSS sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XIP PCHB pn VDD VDD sky130_fd_pr__pfet_01v8 w=6.0 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* driver: 6 um lifts the sixteen precharges' 71 um of PMOS gate and the trunk (~160 fF); a
* 10 um driver was 0.18 ns faster at ss_cold and cost 1 uW more at tt, most of it crowbar on
* pn's slow rise through the series PMOS (control notes, failure 24)
.ends ctl_pchb
.subckt control CLK EN WE A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 REQP REQT0 REQT1 FC0 FC1 FC2 DONE AR0 AR1 AR2 AR3 DR0 DR1 DR2 DR3 DR4 DR5 DR6 DR7 DR8 DR9 DR10 DR11 DR12 DR13 DR14 DR15 PCHB WEN FOOT BOOST WLEN SAE RPCHB RWEN RD RWL FOOTR BOOSTR RC0 RC1 RC2 TAPSEL DIVEN MC0 MC1 MC2 FCLK VDD VSS
* ----- input registers (posedge CLK)
XRDN CLK DONE VSS VSS VDD VDD done_r sky130_fd_sc_hd__dfxtp_1
XGEN EN done_r VSS VSS VDD VDD en_d sky130_fd_sc_hd__and2_1
* accesses are taken only one cycle after lock, once CODE_MAIN has loaded
XREN CLK en_d VSS VSS VDD VDD en_r sky130_fd_sc_hd__dfxtp_1
XRWE CLK WE VSS VSS VDD VDD we_r sky130_fd_sc_hd__dfxtp_1
* the replica's request and code registers run only until lock: their clock is CLK & !DONE,
* which cannot glitch, since DONE moves on the FSM's clock while CLK is low; the requests
* clear at lock (review R7)
XGRC DONE CLK VSS VSS VDD VDD rclk sky130_fd_sc_hd__and2b_1
XGND DONE VSS VSS VDD VDD ndone sky130_fd_sc_hd__inv_1
XRRP rclk REQP ndone VSS VSS VDD VDD rp_r sky130_fd_sc_hd__dfrtp_1
XRR0 rclk REQT0 ndone VSS VSS VDD VDD r0_r sky130_fd_sc_hd__dfrtp_1
XRR1 rclk REQT1 ndone VSS VSS VDD VDD r1_r sky130_fd_sc_hd__dfrtp_1
* the address registers: the read's wordline enable now rises 2.55 ns after the CLK pin at
* ss_cold, and the kit's dfxtp settled the address 1.6 to 2.3 ns after it, so they are the read
* path's flops, never cleared
XRA0 CLK A0 VDD AR0 VDD VSS ctl_dffr wq=1.0
XRA1 CLK A1 VDD AR1 VDD VSS ctl_dffr wq=1.0
XRA2 CLK A2 VDD AR2 VDD VSS ctl_dffr wq=1.0
XRA3 CLK A3 VDD AR3 VDD VSS ctl_dffr wq=1.0
* the data registers load only in a write: their clock is gated by WE, latched while CLK is
* low, which saves their clocking in every read (review R7).  D's hold time grows by the
* gate's delay, about 1 ns at ss_cold
XGDC CLK WE VSS VSS VDD VDD dclk sky130_fd_sc_hd__dlclkp_2
XRD0 dclk D0 VSS VSS VDD VDD DR0 sky130_fd_sc_hd__dfxtp_1
XRD1 dclk D1 VSS VSS VDD VDD DR1 sky130_fd_sc_hd__dfxtp_1
XRD2 dclk D2 VSS VSS VDD VDD DR2 sky130_fd_sc_hd__dfxtp_1
XRD3 dclk D3 VSS VSS VDD VDD DR3 sky130_fd_sc_hd__dfxtp_1
XRD4 dclk D4 VSS VSS VDD VDD DR4 sky130_fd_sc_hd__dfxtp_1
XRD5 dclk D5 VSS VSS VDD VDD DR5 sky130_fd_sc_hd__dfxtp_1
XRD6 dclk D6 VSS VSS VDD VDD DR6 sky130_fd_sc_hd__dfxtp_1
XRD7 dclk D7 VSS VSS VDD VDD DR7 sky130_fd_sc_hd__dfxtp_1
XRD8 dclk D8 VSS VSS VDD VDD DR8 sky130_fd_sc_hd__dfxtp_1
XRD9 dclk D9 VSS VSS VDD VDD DR9 sky130_fd_sc_hd__dfxtp_1
XRD10 dclk D10 VSS VSS VDD VDD DR10 sky130_fd_sc_hd__dfxtp_1
XRD11 dclk D11 VSS VSS VDD VDD DR11 sky130_fd_sc_hd__dfxtp_1
XRD12 dclk D12 VSS VSS VDD VDD DR12 sky130_fd_sc_hd__dfxtp_1
XRD13 dclk D13 VSS VSS VDD VDD DR13 sky130_fd_sc_hd__dfxtp_1
XRD14 dclk D14 VSS VSS VDD VDD DR14 sky130_fd_sc_hd__dfxtp_1
XRD15 dclk D15 VSS VSS VDD VDD DR15 sky130_fd_sc_hd__dfxtp_1
* CODE_MAIN: loads the FSM's code on the first edge after lock, while idle.  Its clock is gated
* by that load, latched while CLK is low as the data registers' is: three enable flops on CLK
* cost 0.6 uW at tt (control notes, section 4)
XGLD done_r DONE VSS VSS VDD VDD mload sky130_fd_sc_hd__and2b_1
XGMC CLK mload VSS VSS VDD VDD mclk sky130_fd_sc_hd__dlclkp_1
XRMC0 mclk FC0 VSS VSS VDD VDD MC0 sky130_fd_sc_hd__dfxtp_1
XRMC1 mclk FC1 VSS VSS VDD VDD MC1 sky130_fd_sc_hd__dfxtp_1
XRMC2 mclk FC2 VSS VSS VDD VDD MC2 sky130_fd_sc_hd__dfxtp_1
* the replica's code, held for the whole cycle (the FSM moves it at CLK falling)
XRFC0 rclk FC0 VSS VSS VDD VDD fc0_r sky130_fd_sc_hd__dfxtp_1
XRFC1 rclk FC1 VSS VSS VDD VDD fc1_r sky130_fd_sc_hd__dfxtp_1
XRFC2 rclk FC2 VSS VSS VDD VDD fc2_r sky130_fd_sc_hd__dfxtp_1
* ----- operation type
XGWR we_r en_r VSS VSS VDD VDD awr sky130_fd_sc_hd__and2_1
XGRP rp_r r0_r r1_r VSS VSS VDD VDD rep sky130_fd_sc_hd__or3_1
* ----- RUN: set at CLK rising when an operation is due, cleared by tap 12 (n12 high), or in a
* read by tap 8: the read's wordline has closed on SAE by then (about tap 7 at sf_cold, the
* latest).  A write's tail after tap 11 is chained on its own signals, so later taps would only
* cost power: taps 13 to 15 cost 1.9 uW at tt (control notes, section 4).  The clear holds
* until tap 8 or 12 has returned to rest, which follows RUN's fall, so both flops see a whole
* reset pulse
XGOP en_d REQP REQT0 REQT1 VSS VSS VDD VDD op_d sky130_fd_sc_hd__or4_1
XGRO we_r en_r VSS VSS VDD VDD rdop sky130_fd_sc_hd__and2b_1
XGCL rdop n8 n12 VSS VSS VDD VDD clrb sky130_fd_sc_hd__a21oi_1
XRUN CLK op_d clrb VSS VSS VDD VDD run sky130_fd_sc_hd__dfrtp_2
* RUN_RD: RUN of a read alone.  The read's precharge-off, wordline and SAE start from it, so
* they wait for no decode of the operation after the clock (a write after a read opened the new row's wordline
* for 0.5 ns while the registered read type fell, and a read after a write came 0.7 ns late)
XGRDD WE EN done_r VSS VSS VDD VDD rd_d sky130_fd_sc_hd__and3b_1
XRUNR CLK rd_d clrb run_rd VDD VSS ctl_dffr wq=2.0
XRNB run VSS VSS VDD VDD runb sky130_fd_sc_hd__inv_2
XRNP run VSS VSS VDD VDD runp sky130_fd_sc_hd__buf_2
* runb and runp carry the chain's rest and window gating, so RUN itself drives only the
* first half-unit and the read path
* ----- chain: n0 = RUN
XH1 run n1 runp VDD VSS ctl_hodd
XH2 n1 n2 runb VDD VSS ctl_heven
XH3 n2 n3 runp VDD VSS ctl_hodd
XH4 n3 n4 runb VDD VSS ctl_heven
XH5 n4 n5 runp VDD VSS ctl_hodd
XH6 n5 n6 runb VDD VSS ctl_heven
XH7 n6 n7 runp VDD VSS ctl_hodd
XH8 n7 n8 runb VDD VSS ctl_heven
XH9 n8 n9 runp VDD VSS ctl_hodd
XH10 n9 n10 runb VDD VSS ctl_heven
XH11 n10 n11 runp VDD VSS ctl_hodd
XH12 n11 n12 runb VDD VSS ctl_heven
* ----- windows, each gated by RUN: fired(i) = n_i for even i, !n_i for odd i
XWWE n2 runp w_wen VDD VSS ctl_win2
XWFT n4 runp VSS VSS VDD VDD w_foot sky130_fd_sc_hd__and2_1
XWBS n5 n12 runb w_boost VDD VSS ctl_nor3
XWWW n7 n11 runp VSS VSS VDD VDD w_wlw sky130_fd_sc_hd__and3b_1
* ----- array: wordline (read from RUN_RD until SAE, write P(7,11)) and its copy
XOWL run_rd saeb PCHB w_wlw awr BOOST WLEN VDD VSS ctl_wlen
XTWL WLEN wl_trk VDD VSS ctl_wlpath ncell=32
* SAE: set by the wordline's copy, by which time the split has grown (review R3: the sense
* timing follows the wordline and the cell, not the RC taps); held until RUN_RD falls
XOSA wl_trk run_rd SAE saeb VDD VSS ctl_sae
* BOOST from tap 5 once the footer is off, until both tap 12 and the wordline's copy have fallen
XOBS w_boost footb wl_trk awr BOOST VDD VSS ctl_boost
* FOOT off from tap 4 once the rail has drained (ctl_drain, from WEN), until both RUN and
* BOOST have fallen.  The drivers empty the bitlines into the grounded rail, and the footer
* must return it to VSS before it floats: on tap 4 alone FOOT fell before WEN rose at sf_cold
* (V_low +102 mV, failure 16), and on tap 4 and WEN the rail still held +8 to +16 mV when the
* plates fell (review D2, failure 21)
* (WEN and BOOST are both low in a read, so the write term needs no awr)
XODR WEN drn VDD VSS ctl_drain
XOFT w_foot drn BOOST FOOT footb VDD VSS ctl_foot
* WEN until both RUN and FOOT on
XOWE w_wen awr FOOT WEN VDD VSS ctl_wen
* precharge off while RUN_RD, RUN (array operations) or WEN is high: a read's from RUN_RD, 1.4 ns
* before RUN at ss_cold.  PCHB carries the sixteen precharges' 71 um of PMOS gate and the
* trunk (~160 fF; control notes, failures 12 and 24)
XOPC run_rd run en_r WEN PCHB VDD VSS ctl_pchb
* ----- replica: the same write, its wordline through the decoder's path, and the same tail
* the replica's wordline enable is the array's own gate (ctl_wlen, its read term held off) with
* the array's load, a second decoder input: a kit and2 stretched the pulse 0.45 ns at sf_cold
XQWL VSS VSS VSS w_wlw rep BOOSTR rwlen VDD VSS ctl_wlen
XQWLN rwl_ld rwlen VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XQWLP rwl_ld rwlen VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=4.52 ps=4.52
XQWP rwlen RWL VDD VSS ctl_wlpath ncell=16
* (16 more access gates: the replica's 8 cells make up the rest of a wordline's 32)
XQBS w_boost footrb RWL rep BOOSTR VDD VSS ctl_boost
XQDR RWEN rdrn VDD VSS ctl_drain
XQFT w_foot rdrn BOOSTR FOOTR footrb VDD VSS ctl_foot
XQWE w_wen rep FOOTR RWEN VDD VSS ctl_wen wn=1.5 wp=3.0
* the replica's WEN: eight write drivers, half the array's load, half its driver
XQPC run rep RWEN VSS VSS VDD VDD rpchb_n sky130_fd_sc_hd__a21oi_1
XQPCB rpchb_n VSS VSS VDD VDD RPCHB sky130_fd_sc_hd__inv_2
* ----- replica data and code: preset writes 1 at code 7 from VSS; trial 1 writes 1
XQRD rp_r r1_r RD VDD VSS ctl_or2
XQRC0 rp_r fc0_r VSS VSS VDD VDD RC0 sky130_fd_sc_hd__or2_1
XQRC1 rp_r fc1_r VSS VSS VDD VDD RC1 sky130_fd_sc_hd__or2_1
XQRC2 rp_r fc2_r VSS VSS VDD VDD RC2 sky130_fd_sc_hd__or2_1
* TAPSEL straight from the FSM (it changes at CLK falling): the replica rail settles on TAP
* for half a cycle before the trial starts (review F3)
XQTS REQT0 REQT1 VSS VSS VDD VDD TAPSEL sky130_fd_sc_hd__or2_1
XQDV DONE VSS VSS VDD VDD DIVEN sky130_fd_sc_hd__inv_1
* The FSM's clock rises at CLK falling or, if later, when the sequence has ended (RUN low) and
* the replica's write with it (RWEN low, after its wordline, BOOSTR and FOOTR), so it judges a
* replica trial only once that trial is over, at any duty cycle (review R9: at 40 % duty and
* ss_cold the clock fell before the trial's wordline opened; with RUN cleared on tap 12 and no
* wait for RWEN, ss_cold at 40 % duty locked code 6 in 16 cycles, run /tmp/s15/me/col_c7_ss40)
XQFC CLK run DONE RWEN VSS VSS VDD VDD fclk_n sky130_fd_sc_hd__nor4_2
* FCLK drives the FSM's ten flops: a clock buffer keeps its edges sharp (with the bare NOR
* the sf_cold edge was slow enough that the FSM raised a preset at lock, design notes)
XQFB fclk_n VSS VSS VDD VDD FCLK sky130_fd_sc_hd__clkbuf_4
.ends control
