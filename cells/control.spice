* control: input registers, the self-timed access sequence for the array and the
* replica column, and the CODE_MAIN register.  Logic is kit standard cells
* (sky130_fd_sc_hd); the timing chain is a hand-written line of RC half-units.
*
* CLK rising: the registers capture EN (only once calibration has locked), WE,
* A, D and the FSM's request; CLK delayed by four buffers (longer than the registers'
* clock-to-Q) starts the chain only if there is an operation.  The chain taps nK
* (K half-units, odd taps inverted) are decoded into windows P(i,j), high from
* tap i to tap j.  One half-unit is ~0.7 ns at tt, ~1.4 ns at ss_cold, ~0.45 ns at fs_hot
* (a quarter of the replica wordline window the cal bench measures).
*   read : PCHB off P(0,15); WL P(1,4); SAE P(3,7)  (SAE two half-units after WL: the taps
*          are RC ramps and the wordline path is seven gates, so one half-unit left none)
*   write: PCHB off P(0,15); WEN P(1,14); FOOT off P(4,13); BOOST P(5,12); WL P(7,11)
* (WL two half-units after BOOST: the plates have fallen before any cell opens)
* so precharge never overlaps WL or WEN, FOOT is off before BOOST and on only after
* the plates rose, WL falls before the plates rise (plan, order rules).
* Replica requests (preset, trial 0, trial 1) run the same write windows on the
* replica's own signals: the replica's trial is the array's write (review F6).
* TAPSEL comes straight from the FSM (it changes at CLK falling), so the replica
* rail settles on TAP for half a cycle before the trial starts (review F3).
* FCLK = !(CLK | DONE): the FSM runs on CLK falling and stops once locked.
.subckt ctl_hinv A Y VDD VSS
* one half-unit of delay: an inverter charging a poly resistor into a MIM capacitor.  The RC
* (res_high_po 0.5 x 9.5 um, ~7 kohm with its heads; MIM 3.6 x 3.6 um, ~28 fF) sets the delay,
* so it moves with the resistor's and capacitor's corners (about 3x between ss_cold and
* fs_hot) and not with the transistors' (an inverter chain with l = 0.3-0.5 um moved 6x, and
* its short fs_hot wordline window failed the replica's writes; design notes).
* ~0.7 ns at tt, ~1.4 ns at ss_cold, ~0.45 ns at fs_hot, each with its tap's gate load.
XN x A VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XP x A VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=4.52 ps=4.52
* inverter: 0.84/1.68 um, a few ps against the RC; it also drives the tap's gate
XR x Y VSS sky130_fd_pr__res_high_po w=0.5 l=9.5
XC Y VSS sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
.ends ctl_hinv
.subckt control CLK EN WE A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 REQP REQT0 REQT1 FC0 FC1 FC2 DONE AR0 AR1 AR2 AR3 DR0 DR1 DR2 DR3 DR4 DR5 DR6 DR7 DR8 DR9 DR10 DR11 DR12 DR13 DR14 DR15 PCHB WEN FOOT BOOST WLEN SAE RPCHB RWEN RD RWL FOOTR BOOSTR RC0 RC1 RC2 TAPSEL DIVEN MC0 MC1 MC2 FCLK VDD VSS
* input registers (posedge CLK)
XRDN CLK DONE VSS VSS VDD VDD done_r sky130_fd_sc_hd__dfxtp_1
XGEN EN done_r VSS VSS VDD VDD en_d sky130_fd_sc_hd__and2_1
* accesses are taken only one cycle after lock, once CODE_MAIN has loaded
XREN CLK en_d VSS VSS VDD VDD en_r sky130_fd_sc_hd__dfxtp_1
XRWE CLK WE VSS VSS VDD VDD we_r sky130_fd_sc_hd__dfxtp_1
XRRP CLK REQP VSS VSS VDD VDD rp_r sky130_fd_sc_hd__dfxtp_1
XRR0 CLK REQT0 VSS VSS VDD VDD r0_r sky130_fd_sc_hd__dfxtp_1
XRR1 CLK REQT1 VSS VSS VDD VDD r1_r sky130_fd_sc_hd__dfxtp_1
XRA0 CLK A0 VSS VSS VDD VDD AR0 sky130_fd_sc_hd__dfxtp_1
XRA1 CLK A1 VSS VSS VDD VDD AR1 sky130_fd_sc_hd__dfxtp_1
XRA2 CLK A2 VSS VSS VDD VDD AR2 sky130_fd_sc_hd__dfxtp_1
XRA3 CLK A3 VSS VSS VDD VDD AR3 sky130_fd_sc_hd__dfxtp_1
XRD0 CLK D0 VSS VSS VDD VDD DR0 sky130_fd_sc_hd__dfxtp_1
XRD1 CLK D1 VSS VSS VDD VDD DR1 sky130_fd_sc_hd__dfxtp_1
XRD2 CLK D2 VSS VSS VDD VDD DR2 sky130_fd_sc_hd__dfxtp_1
XRD3 CLK D3 VSS VSS VDD VDD DR3 sky130_fd_sc_hd__dfxtp_1
XRD4 CLK D4 VSS VSS VDD VDD DR4 sky130_fd_sc_hd__dfxtp_1
XRD5 CLK D5 VSS VSS VDD VDD DR5 sky130_fd_sc_hd__dfxtp_1
XRD6 CLK D6 VSS VSS VDD VDD DR6 sky130_fd_sc_hd__dfxtp_1
XRD7 CLK D7 VSS VSS VDD VDD DR7 sky130_fd_sc_hd__dfxtp_1
XRD8 CLK D8 VSS VSS VDD VDD DR8 sky130_fd_sc_hd__dfxtp_1
XRD9 CLK D9 VSS VSS VDD VDD DR9 sky130_fd_sc_hd__dfxtp_1
XRD10 CLK D10 VSS VSS VDD VDD DR10 sky130_fd_sc_hd__dfxtp_1
XRD11 CLK D11 VSS VSS VDD VDD DR11 sky130_fd_sc_hd__dfxtp_1
XRD12 CLK D12 VSS VSS VDD VDD DR12 sky130_fd_sc_hd__dfxtp_1
XRD13 CLK D13 VSS VSS VDD VDD DR13 sky130_fd_sc_hd__dfxtp_1
XRD14 CLK D14 VSS VSS VDD VDD DR14 sky130_fd_sc_hd__dfxtp_1
XRD15 CLK D15 VSS VSS VDD VDD DR15 sky130_fd_sc_hd__dfxtp_1
* CODE_MAIN: loads the FSM's code on the first edge after lock, while idle
XGLD done_r DONE VSS VSS VDD VDD mload sky130_fd_sc_hd__and2b_1
XRMC0 CLK FC0 mload VSS VSS VDD VDD MC0 sky130_fd_sc_hd__edfxtp_1
XRMC1 CLK FC1 mload VSS VSS VDD VDD MC1 sky130_fd_sc_hd__edfxtp_1
XRMC2 CLK FC2 mload VSS VSS VDD VDD MC2 sky130_fd_sc_hd__edfxtp_1
* operation type
XGRD we_r en_r VSS VSS VDD VDD ard sky130_fd_sc_hd__and2b_1
XGWR we_r en_r VSS VSS VDD VDD awr sky130_fd_sc_hd__and2_1
XGRP rp_r r0_r r1_r VSS VSS VDD VDD rep sky130_fd_sc_hd__or3_1
XGOP en_r rep VSS VSS VDD VDD op sky130_fd_sc_hd__or2_1
* chain start: CLK delayed, gated by op
* CLK delayed by four buffers (~1 ns at tt, ten buffers measured 2.5 ns): longer than the
* registers' clock-to-Q plus the op gates (~0.55 ns), so op has settled before the chain
* starts; gates, not RC stages, so the delay tracks the registers' own
XCD1 CLK VSS VSS VDD VDD ckd1 sky130_fd_sc_hd__buf_1
XCD2 ckd1 VSS VSS VDD VDD ckd2 sky130_fd_sc_hd__buf_1
XCD3 ckd2 VSS VSS VDD VDD ckd3 sky130_fd_sc_hd__buf_1
XCD4 ckd3 VSS VSS VDD VDD ckd4 sky130_fd_sc_hd__buf_1
XGT0 ckd4 op VSS VSS VDD VDD n0 sky130_fd_sc_hd__and2_1
XH1 n0 n1 VDD VSS ctl_hinv
XH2 n1 n2 VDD VSS ctl_hinv
XH3 n2 n3 VDD VSS ctl_hinv
XH4 n3 n4 VDD VSS ctl_hinv
XH5 n4 n5 VDD VSS ctl_hinv
XH6 n5 n6 VDD VSS ctl_hinv
XH7 n6 n7 VDD VSS ctl_hinv
XH8 n7 n8 VDD VSS ctl_hinv
XH9 n8 n9 VDD VSS ctl_hinv
XH10 n9 n10 VDD VSS ctl_hinv
XH11 n10 n11 VDD VSS ctl_hinv
XH12 n11 n12 VDD VSS ctl_hinv
XH13 n12 n13 VDD VSS ctl_hinv
XH14 n13 n14 VDD VSS ctl_hinv
XH15 n14 n15 VDD VSS ctl_hinv
* windows: even i, odd j -> AND(n_i, n_j); odd i, even j -> NOR(n_i, n_j); odd, odd -> AND(!n_i, n_j);
* even, even -> AND(n_i, !n_j)
XWPC n0 n15 VSS VSS VDD VDD w_pch sky130_fd_sc_hd__and2_1
XWWE n1 n14 VSS VSS VDD VDD w_wen sky130_fd_sc_hd__nor2_1
XWFT n4 n13 VSS VSS VDD VDD w_foot sky130_fd_sc_hd__and2_1
XWBS n5 n12 VSS VSS VDD VDD w_boost sky130_fd_sc_hd__nor2_1
XWWW n7 n11 VSS VSS VDD VDD w_wlw sky130_fd_sc_hd__and2b_1
XWWR n1 n4 VSS VSS VDD VDD w_wlr sky130_fd_sc_hd__nor2_1
XWSA n3 n7 VSS VSS VDD VDD w_sae sky130_fd_sc_hd__and2b_1
* array outputs; buffers sized for 16 columns of load
XOPC w_pch en_r VSS VSS VDD VDD pchb_n sky130_fd_sc_hd__nand2_1
XOPCB pchb_n VSS VSS VDD VDD PCHB sky130_fd_sc_hd__inv_4
XOWE w_wen awr VSS VSS VDD VDD wen_i sky130_fd_sc_hd__and2_1
XOWEB wen_i VSS VSS VDD VDD WEN sky130_fd_sc_hd__buf_4
XOFT w_foot awr VSS VSS VDD VDD foot_i sky130_fd_sc_hd__nand2_1
XOFTB foot_i VSS VSS VDD VDD FOOT sky130_fd_sc_hd__buf_2
XOBS w_boost awr VSS VSS VDD VDD boost_i sky130_fd_sc_hd__and2_1
XOBSB boost_i VSS VSS VDD VDD BOOST sky130_fd_sc_hd__buf_2
XOWL w_wlw awr w_wlr ard VSS VSS VDD VDD WLEN sky130_fd_sc_hd__a22o_1
XOSA w_sae ard VSS VSS VDD VDD sae_i sky130_fd_sc_hd__and2_1
XOSAB sae_i VSS VSS VDD VDD SAE sky130_fd_sc_hd__buf_8
* replica outputs: the same write windows
XQPC w_pch rep VSS VSS VDD VDD rpchb_n sky130_fd_sc_hd__nand2_1
XQPCB rpchb_n VSS VSS VDD VDD RPCHB sky130_fd_sc_hd__inv_2
XQWE w_wen rep VSS VSS VDD VDD rwen_i sky130_fd_sc_hd__and2_1
XQWEB rwen_i VSS VSS VDD VDD RWEN sky130_fd_sc_hd__buf_2
XQFT w_foot rep VSS VSS VDD VDD footr_i sky130_fd_sc_hd__nand2_1
XQFTB footr_i VSS VSS VDD VDD FOOTR sky130_fd_sc_hd__buf_2
XQBS w_boost rep VSS VSS VDD VDD boostr_i sky130_fd_sc_hd__and2_1
XQBSB boostr_i VSS VSS VDD VDD BOOSTR sky130_fd_sc_hd__buf_2
XQWL w_wlw rep VSS VSS VDD VDD rwl_i sky130_fd_sc_hd__and2_1
XQWLB rwl_i VSS VSS VDD VDD RWL sky130_fd_sc_hd__buf_2
* replica data and code: preset writes 1 at code 7 from VSS; trial 1 writes 1
XQRD rp_r r1_r VSS VSS VDD VDD RD sky130_fd_sc_hd__or2_1
XQRC0 rp_r FC0 VSS VSS VDD VDD RC0 sky130_fd_sc_hd__or2_1
XQRC1 rp_r FC1 VSS VSS VDD VDD RC1 sky130_fd_sc_hd__or2_1
XQRC2 rp_r FC2 VSS VSS VDD VDD RC2 sky130_fd_sc_hd__or2_1
XQTS REQT0 REQT1 VSS VSS VDD VDD TAPSEL sky130_fd_sc_hd__or2_1
XQDV DONE VSS VSS VDD VDD DIVEN sky130_fd_sc_hd__inv_1
XQFC CLK DONE VSS VSS VDD VDD fclk_n sky130_fd_sc_hd__nor2_2
* FCLK drives the FSM's ten flops: a clock buffer keeps its edges sharp (with the bare NOR
* the sf_cold edge was slow enough that the FSM raised a preset at lock, design notes)
XQFB fclk_n VSS VSS VDD VDD FCLK sky130_fd_sc_hd__clkbuf_4
.ends control
