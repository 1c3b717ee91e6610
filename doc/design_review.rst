.. --------------------------------------------------------------------------------------------
.. design_review.rst: the ERDON review table, each finding with its test or run and result
.. --------------------------------------------------------------------------------------------

ERDON design review table
=========================

1. Scope
--------

This table answers every finding of the two reviews of ERDON: the review of the plan (F1 to F12),
the second reading's two cases, and the review of the landed first cut (R1 to R9).  For each it
gives the failing case, its severity, the fix or the reason for none, the test or run that answers
it, and the result.  Severity is *binding* where a specification row or the silicon's function
depends on it, *project* where a project row or budget does, and *method* where only the way a
figure is obtained does.  A figure names its run; run names are those of section 5.  A result
marked **pending** stands in the pending list (``signoff/pending``) with its best figure.

2. Review of the plan (F1 to F12)
---------------------------------

The table below gives the plan review's findings in the project's words.

.. list-table::
   :header-rows: 1
   :widths: 4 14 22 8 22 22 22

   * - id
     - finding
     - failing case
     - severity
     - fix
     - test or run
     - result
   * - F1
     - far bitline floats in a write
     - precharge off and drivers that only pull down: the cell's 0 node discharges the high
       bitline in an inverse write at ss_cold or sf_cold, and the far pass gate fights the flip
     - binding
     - the write driver holds the high side at VDD with a 1 um PMOS (``cells/write_driver.spice``)
     - row ``far_bitline``: ``column.far_bl_drop_mv`` at most 100 mV at every corner
     - @F1@
   * - F2
     - the floating rail rises as cells flip
     - after FOOT opens, each flipping cell's node charge and pull-up current land on the rail:
       80 to 200 mV on 0.4 pF, the size of the assist itself
     - binding
     - boost before wordline; C_F 1.6 pF MIM on the rail; V_low taken as the highest level of the
       low bitline while the wordline is high, in a write that flips all 16 bits
     - row ``rail_rise``: ``column.rail_rise_pct`` at most 25 % at ss_cold and sf_cold; the blm
       bench's V_low
     - @F2@
   * - F3
     - the +100 mV tap used as a current sink
     - with the rail on TAP during the cells' fight, 8 cells draw 80 to 320 uA for up to 2 ns
     - binding
     - the replica bitline is pulled to TAP with RWL low, then FOOTR opens and BOOSTR couples it
       down: TAP absorbs only the bitline's charge
     - row ``tap_error``: ``cal.tap_err_mv`` at most 5 mV at every corner
     - @F3@
   * - F4
     - no row checks calibration's outcome
     - a stuck detector or a failing replica locks code 7 with the flag and every other row passes
     - binding
     - rows ``cal_flag`` (every corner) and ``cal_code_sf``; the FSM passes a step only when its
       detector is high and the other low; planted fault ``tests/faults/stuck_all0.patch``
     - FSM bench (stuck detectors must flag); the planted fault must fail ``cal_flag``
     - @F4@
   * - F5
     - a code locked at 1.32 V and 70 C, used at 1.14 V and 0 C
     - the assist shrinks 14 % and V_flip moves with VDD and temperature
     - binding
     - drift bench: calibrate at 1.32 V and 70 C, judge BLM at 1.14 V and 0 C on ss and fs;
       sense margin at SAE against the sense amplifier's own offset
     - drift bench (calibrate at 1.32 V and 70 C, judge BLM at 1.14 V and 0 C on ss and fs) and the sense-margin rows
     - @F5@
   * - F6
     - the replica's trial was not the array's write
     - FSM-timed trials gave 25 to 50 ns boosted windows against a few ns in the array
     - binding
     - the control runs the replica's requests through the array's own write windows; after R5,
       the boosted window (wordline high with the plates down) is compared
     - cal bench: the boosted windows (wordline high with the plates down) of the replica and the critical row, row ``boost_window`` (at most 10 %), every corner
     - @F6@
   * - F7
     - a reset during a write tears the row
     - RST_N during BOOST changes CODE under the floating rail or aborts out of order
     - binding
     - reset acts at a cycle boundary; CODE_MAIN loads only at lock while idle
     - reset bench: RST_N during BOOST, before WL, after WL and during calibration; rows
       ``reset_rows`` and ``reset_recal`` (tt)
     - @F7@
   * - F8
     - no path for a cell that never flips
     - dropped or clipped samples shrink sigma where the row judges
     - binding
     - the flip sweep runs to -VDD/2; a complete sweep with no flip gives its bound; a truncated
       log fails
     - extractor tests "complete log, no flip" and "truncated log" (``make blm-test``)
     - met: both pass (@RUN_UNIT@)
   * - F9
     - BLM mu/sigma bounded by sigma(V_flip)
     - minimum-size cells give sigma(V_flip) about 55 mV and mu/sigma about 3.5
     - binding
     - cell sized for sigma(V_flip) at most 22 mV (PD 1.0/0.3, PU 0.84/0.15, PG 0.6/0.45); the
       kit's pfet mismatch is 22 mV at 0.42/0.15, not 107 mV (design notes)
     - rows ``flip_sigma0``, ``flip_sigma1`` (ss_cold, sf_cold) and ``flip_fs_low`` (fs, 1.14 V,
       70 C), 200 dies each
     - @F9@
   * - F10
     - assist window across corners
     - -220 mV at ff_hot left about -140 mV at sf_cold
     - binding
     - dV(c) = VDD c Cu / (C_F + 7 Cu + C_par), C_F mostly MIM so the MIM corner cancels
     - ``nbl_rail`` at ff_hot; row ``nbl_depth_sf`` (code 7 at most -160 mV at sf_cold)
     - @F10@
   * - F11
     - model code against the replica's tolerance
     - a model fed the main rail's assist decides 5 to 15 mV away from the replica's threshold
     - binding
     - the cal bench prints its decision margin; the model's assist per code is the replica's
     - the cal bench prints ``decision_pass_ps`` (the deciding pass's last flip before its wordline fell), ``decision_fail_mv`` (the failing trial's slowest cell from its flip) and ``detector_setup_ps`` (the FSM's sampling edge less the detectors' rise); two identical runs at ss_cold
     - @F11@
   * - F12
     - CI budget
     - large transients and statistics over corners
     - project
     - held unselected cells as instances with ``m``; device bypass in the generated decks; 8 jobs
     - CPU time of each bench; CI's wall time
     - @F12@

3. Second reading (cases 1 and 2)
---------------------------------

The table below gives the two cases that the second reading of the plan found.

.. list-table::
   :header-rows: 1
   :widths: 4 20 24 8 24 20

   * - case
     - finding
     - failing case
     - severity
     - fix and test
     - result
   * - 1
     - a pattern that never revisits a row cannot see an aliasing decoder
     - writing and reading each row in turn compares every read with the write just before it,
       so a decoder that maps two addresses onto one row still reads back what it wrote
     - binding
     - the pattern writes the whole checkerboard first, then reads and inverts every row
       ascending, then descending, then reads every row (``scripts/gen_bench.py``); every
       mismatch counts in ``errors``
     - held: macro bench 0 errors at tt (@RUN_MACRO@)
   * - 2
     - the worse of two write directions is not Gaussian
     - the minimum of two Gaussian directions has about 0.68 of one direction's variance and a
       mean only about 0.56 sigma lower, so mu/sigma of the minimum overstates every real write
     - binding
     - ``blm_mv`` is direction 0 in every sample; ``blm1_mv`` (direction 1) is held to the same
       limits by the project rows ``blm1_mu_sigma`` and ``blm1_mean``; the lower of the two keeps
       a mean row ``blm_min_mean``
     - held: @BLM1_RESULT@

4. Review of the landed first cut (R1 to R9)
--------------------------------------------

The table below gives the first cut's review findings.

.. list-table::
   :header-rows: 1
   :widths: 4 14 22 8 22 22 22

   * - id
     - finding
     - failing case
     - severity
     - fix
     - test or run
     - result
   * - R1
     - the write-worst die had no BLM row
     - in this kit sf is the fast-nfet die; fs at 1.14 V, 70 C locked code 7 with no guard code
       left, and the column bench there raised CAL_FLAG
     - binding
     - the assist bank and C_F doubled in area (units 7.5 um, C_F two 28.28 um squares; the replica keeps half of each), plate drivers doubled so every edge stays as it was: code 7 reaches -235 mV at ff_hot (limit -250)
     - locked rows ``blm_mu_sigma_fs``, ``blm_mean_fs`` (fs, 1.14 V, 0 C, 200 dies); project rows
       at fs, 1.14 V, 70 C: ``cal_flag``, ``pattern_column`` and both BLM directions
     - @R1@
   * - R2
     - BLM was judged with ideal windows
     - ``benches/blm.py`` drove the row write and the trials from PWL windows with a half-unit
       copied from the cal bench
     - binding
     - none yet: the control (about 900 kit devices) in each of the 650 dies' blm runs would cost about 30 s of set-up a run against 11 s a die; a light copy of the write sequence comes first
     - the blm bench rerun with the control's own windows
     - @R2@
   * - R3
     - the RC chain against the transistors
     - no CI corner pairs slow MOS with fast passives
     - project
     - crossing corners in ``crossings/crossings.toml`` (``make crossings``), outside CI
     - column, cal and nbl once at each crossing corner
     - @R3@
   * - R4
     - ideal pin drive, light output load
     - pins switched in 0.1 ns from ideal sources; Q carried 5 fF
     - project
     - every pin through a kit ``buf_2`` (CLK through ``clkbuf_16``), each Q into a ``dfxtp_1`` D and 20 fF, access timed from the CLK pin (``scripts/gen_bench.py``)
     - every generated deck
     - @R4@
   * - R5
     - the array's wordline outlasts its boost
     - at fs, 1.14 V, 70 C, code 7 the plates rose while the wordline was above 50 %
     - binding
     - the write's tail chained on its own signals: BOOST falls only after the wordline's copy (``ctl_wlpath``, the decoder's path with a wordline's load) has fallen, FOOT returns after BOOST, WEN after FOOT, precharge after WEN; the replica's RWL runs through the same copy
     - cal bench: boosted windows of the critical row and the replica at every corner (row ``boost_window``), and the plates' lag after each wordline's fall
     - @R5@
   * - R6
     - the FSM leaves reset one edge early
     - the synchroniser released the state flops' asynchronous reset on the edge that clocks them
     - binding
     - the synchronised reset release enters the state flops as a synchronous next-state term (``rtl/erdon_cal.sv``), so no flop leaves reset on the edge that clocks it; ``cells/erdon_cal.spice`` regenerated
     - the cal bench prints ``cycles_excess`` (cycles less 3 + steps); project row at 0, every corner
     - @R6@
   * - R7
     - the plan's 30 uW power budget missed and recorded nowhere
     - 52.6 uW at tt (CI-3); the RC chain alone about 14 uW
     - project
     - the half-unit as 19 kohm into 9 fF from a 0.42/0.84 um inverter (the control alone at tt: 37.0 to 27.4 uW, development deck of the control notes); the rest of the macro unchanged
     - project row ``power_budget``: ``macro.power_uw`` at most 30 uW at tt
     - @R7@
   * - R8
     - TAP is decoupled to VDD
     - a 20 mV droop during a trial lowered TAP by 17 mV
     - binding
     - TAP decoupled to VSS (eight 20 x 10 um PMOS in accumulation under a 48 um MIM, about 10 pF) behind a string of 2.85 x 3 um segments (Thevenin about 0.38 kohm)
     - a 20 mV supply step during a trial in the cal bench: TAP moves at most 5 mV
     - @R8@
   * - R9
     - the chain follows both clock edges
     - at ss_cold, 40 % duty: no replica trial passed and CAL_FLAG rose
     - binding
     - RUN, a flop set at CLK rising and cleared by the chain's last tap; every tap returns to rest at once while RUN is low and every window is gated by RUN; the FSM's clock is NOR(CLK, RUN, DONE)
     - row ``pattern_duty``: the column bench, calibration included, at 40 % and 60 % duty at ss_cold
     - @R9@

5. Runs
-------

The runs that the results name are these.

@RUNS@
