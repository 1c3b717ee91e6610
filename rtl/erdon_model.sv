// ---------------------------------------------------------------------------------------------
// erdon_model: real-number model of the ERDON macro (256 bits, 16 x 16, NBL write assist with
// a self-calibrating replica column); the pins of cells/erdon.spice, the supply as real levels
// ---------------------------------------------------------------------------------------------
// Parameters come from the model bench's block simulations at one corner (benches/model.py);
// the defaults are its tt figures (run /tmp/h2/m_tt).  Levels in volts, times in ns, and
// capacitances in fF.  Simulated with Icarus Verilog (iverilog -g2012).

`timescale 1ns / 1ps

module erdon_model #(
    // assist bank, main rail: dV(c) = VDD c CU / (CF + 7 CU + CPAR)
    parameter real CU = 117.0,
    parameter real CF = 3233.1,
    parameter real CPAR = 524.7,
    // replica's half bank and its rail
    parameter real CU_R = 59.4,
    parameter real CF_R = 1616.5,
    parameter real CPAR_R = 368.8,
    // TAP = K_TAP VDD; the replica rail starts TAP_INJ above it when FOOTR opens
    parameter real K_TAP = 0.0987,
    parameter real TAP_INJ = 0.0088,
    // the replica cell's flip points (writing 0, writing 1), the preset's level (VSS, code 7)
    parameter real VF0_R = 0.2356,
    parameter real VF1_R = 0.2356,
    parameter real LVL_PRESET = -0.1089,
    // the replica rail's mean rise while its wordline is high, per code, trial 0 and trial 1
    parameter real RISE0_0 = 0.0102, RISE0_1 = 0.0109, RISE0_2 = 0.0143, RISE0_3 = 0.0195,
    parameter real RISE0_4 = 0.0259, RISE0_5 = 0.0332, RISE0_6 = 0.0414, RISE0_7 = 0.0502,
    parameter real RISE1_0 = 0.0102, RISE1_1 = 0.0109, RISE1_2 = 0.0143, RISE1_3 = 0.0195,
    parameter real RISE1_4 = 0.0259, RISE1_5 = 0.0332, RISE1_6 = 0.0414, RISE1_7 = 0.0502,
    // the array's flip points over dies (BLM statistics), direction 0
    parameter real FLIP_MU = 0.2310,
    parameter real FLIP_SD = 0.0177,
    // read path: CLK to wordline, wordline to SAE (the wordline's copy), bitline slew (V/ns),
    // latch delay t = T_SENSE + TAU ln(SPLIT_REF / split), latch to Q (rising, falling Q)
    parameter real T_WL = 2.682,
    parameter real T_TRK = 0.632,
    parameter real SLEW = 0.7052,
    parameter real T_SENSE = 0.243,
    parameter real TAU = 0.079,
    parameter real SPLIT_REF = 0.4377,
    parameter real T_OUT_R = 0.821,
    parameter real T_OUT_F = 0.814,
    parameter real SPLIT_MIN = 0.05,
    // replica detectors settle this long after CLK rising (its wordline's fall)
    parameter real T_REP = 10.524
) (
    input  logic CLK,
    input  logic EN,
    input  logic WE,
    input  logic A0, A1, A2, A3,
    input  logic D0, D1, D2, D3, D4, D5, D6, D7, D8, D9, D10, D11, D12, D13, D14, D15,
    output logic Q0, Q1, Q2, Q3, Q4, Q5, Q6, Q7, Q8, Q9, Q10, Q11, Q12, Q13, Q14, Q15,
    input  logic RST_N,
    output logic CAL_DONE,
    output logic CAL_FLAG,
    output logic CODE0, CODE1, CODE2,
    input  real  VDD,
    input  real  VSS
);

  // ------------------------------------------------------------- assist depth and levels
  function automatic real dv_main(input int c);
    return (VDD - VSS) * c * CU / (CF + 7.0 * CU + CPAR);
  endfunction

  function automatic real dv_rep(input int c);
    return (VDD - VSS) * c * CU_R / (CF_R + 7.0 * CU_R + CPAR_R);
  endfunction

  function automatic real rise(input int dir, input int c);
    real r0[8], r1[8];
    r0 = '{RISE0_0, RISE0_1, RISE0_2, RISE0_3, RISE0_4, RISE0_5, RISE0_6, RISE0_7};
    r1 = '{RISE1_0, RISE1_1, RISE1_2, RISE1_3, RISE1_4, RISE1_5, RISE1_6, RISE1_7};
    return dir == 0 ? r0[c] : r1[c];
  endfunction

  // the replica's assisted level in a trial from TAP: TAP less the boost plus the rail's rise
  function automatic real rep_level(input int dir, input int c);
    return K_TAP * (VDD - VSS) + TAP_INJ - dv_rep(c) + rise(dir, c);
  endfunction

  // the array's assisted level at the locked code: the replica copies one main column's
  // write path per cell, so the rise per flipping cell is the replica's
  function automatic real main_level(input int c);
    return -dv_main(c) + rise(0, c);
  endfunction

  // the array's bit-line margin at code c, mean and mu/sigma over dies
  function automatic real blm_mean(input int c);
    return FLIP_MU - main_level(c);
  endfunction

  // ------------------------------------------------------------- calibration FSM (the RTL)
  logic all0, all1, done, flag, req_preset, req_trial0, req_trial1;
  logic [2:0] code;
  wire fclk = ~CLK & ~done;

  erdon_cal u_cal (
      .clk(fclk),
      .rst_n(RST_N),
      .all0(all0),
      .all1(all1),
      .code(code),
      .done(done),
      .flag(flag),
      .req_preset(req_preset),
      .req_trial0(req_trial0),
      .req_trial1(req_trial1)
  );

  assign CAL_DONE = done;
  assign CAL_FLAG = flag;
  assign {CODE2, CODE1, CODE0} = code;

  // ------------------------------------------------------------- replica column
  // Eight cells, each with its own flip points: the corner's nominal ones plus an offset that
  // a bench may set per die (vf_off0, vf_off1; zero by default).  A cell's write passes when
  // its flip point lies above the assisted level of its bitline: preset to 1 from VSS at code
  // 7, trial 0 and trial 1 from TAP at the trial code.  The detectors follow the wordline.
  logic [7:0] rep = 8'h00;
  logic [7:0] rep_next;
  real vf_off0[8], vf_off1[8];  // per-cell flip-point offsets (V), writing 0 and writing 1
  real margin_v;  // the smallest flip point less level over the eight cells, last write (V)
  real lvl, m_cell;
  int dir;
  real m0[8], m1[8];  // each code's trial margins (V), for the bench's decision margin
  initial for (int c = 0; c < 8; c++) begin
    m0[c] = 0.0;
    m1[c] = 0.0;
    vf_off0[c] = 0.0;
    vf_off1[c] = 0.0;
  end
  assign all1 = &rep;
  assign all0 = ~|rep;

  always @(posedge CLK) begin
    if (!done && (req_preset || req_trial0 || req_trial1)) begin
      dir = req_trial0 ? 0 : 1;
      lvl = req_preset ? LVL_PRESET : rep_level(dir, int'(code));
      margin_v = 1.0;
      rep_next = rep;
      for (int i = 0; i < 8; i++) begin
        m_cell = (dir == 0 ? VF0_R + vf_off0[i] : VF1_R + vf_off1[i]) - lvl;
        if (m_cell < margin_v) margin_v = m_cell;
        if (m_cell > 0.0) rep_next[i] = (dir == 1);
      end
      if (req_trial0) m0[code] = margin_v;
      if (req_trial1) m1[code] = margin_v;
      rep <= #(T_REP) rep_next;
    end
  end

  // ------------------------------------------------------------- array and read path
  logic [15:0] mem[16];
  logic [15:0] q = 16'h0000;
  logic en_r = 1'b0;
  wire [3:0] a = {A3, A2, A1, A0};
  wire [15:0] d = {D15, D14, D13, D12, D11, D10, D9, D8, D7, D6, D5, D4, D3, D2, D1, D0};
  assign {Q15, Q14, Q13, Q12, Q11, Q10, Q9, Q8, Q7, Q6, Q5, Q4, Q3, Q2, Q1, Q0} = q;

  // the bitline split at SAE and the latch's regeneration from it
  function automatic real split_at_sae();
    return SLEW * T_TRK;
  endfunction

  function automatic real access_ns(input logic rising);
    real s, t_sense;
    s = split_at_sae();
    t_sense = T_SENSE + TAU * $ln(SPLIT_REF / s);
    return T_WL + T_TRK + t_sense + (rising ? T_OUT_R : T_OUT_F);
  endfunction

  // accesses are taken one cycle after lock, as the control's done register does
  always @(posedge CLK) begin
    en_r <= done;
    if (en_r && EN) begin
      if (WE) mem[a] <= d;
      else if (split_at_sae() < SPLIT_MIN) q <= 16'hxxxx;
      else
        for (int b = 0; b < 16; b++)
          if (mem[a][b] !== q[b]) q[b] <= #(access_ns(mem[a][b])) mem[a][b];
    end
  end

endmodule
