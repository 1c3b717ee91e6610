// ---------------------------------------------------------------------------------------------
// erdon_model_mc_tb: the model's calibration over many dies at one corner: each die draws the
// eight replica cells' flip-point offsets, resets the macro and records the locked code
// ---------------------------------------------------------------------------------------------
// The corner's parameters come from erdon_model_params.svh, written by the model bench
// (benches/model.py) in its run folder.  Offsets are Gaussian with the model's FLIP_SD for both
// write directions, from $dist_normal with a fixed seed (+seed=, default 1); +dies= sets the
// count (default 1000).  Prints "name = value" lines; exits 1 if a die never locks.

`timescale 1ns / 1ps

module erdon_model_mc_tb;

`include "erdon_model_params.svh"

  logic clk = 1'b0, rst_n = 1'b0;
  wire [15:0] q;
  wire done, flag;
  wire [2:0] code;
  real vdd = VDD_V, vss = 0.0;
  int dies = 1000, seed = 1, cycles;
  int count[8], flagged = 0, cyc_max = 0;
  real sum = 0.0, sum2 = 0.0;

  erdon_model #(`ERDON_MODEL_PARAMS) dut (
      .CLK(clk), .EN(1'b0), .WE(1'b0), .A0(1'b0), .A1(1'b0), .A2(1'b0), .A3(1'b0),
      .D0(1'b0), .D1(1'b0), .D2(1'b0), .D3(1'b0), .D4(1'b0), .D5(1'b0), .D6(1'b0), .D7(1'b0),
      .D8(1'b0), .D9(1'b0), .D10(1'b0), .D11(1'b0), .D12(1'b0), .D13(1'b0), .D14(1'b0),
      .D15(1'b0),
      .Q0(q[0]), .Q1(q[1]), .Q2(q[2]), .Q3(q[3]), .Q4(q[4]), .Q5(q[5]), .Q6(q[6]), .Q7(q[7]),
      .Q8(q[8]), .Q9(q[9]), .Q10(q[10]), .Q11(q[11]), .Q12(q[12]), .Q13(q[13]), .Q14(q[14]),
      .Q15(q[15]),
      .RST_N(rst_n), .CAL_DONE(done), .CAL_FLAG(flag), .CODE0(code[0]), .CODE1(code[1]),
      .CODE2(code[2]), .VDD(vdd), .VSS(vss));

  // 20 MHz
  always #25 clk = ~clk;

  // a unit Gaussian from the fixed-seed stream
  function automatic real gauss();
    return $dist_normal(seed, 0, 1000000) / 1.0e6;
  endfunction

  initial begin
    void'($value$plusargs("dies=%d", dies));
    void'($value$plusargs("seed=%d", seed));
    for (int c = 0; c < 8; c++) count[c] = 0;
    for (int n = 0; n < dies; n++) begin
      // this die's replica cells
      for (int i = 0; i < 8; i++) begin
        dut.vf_off0[i] = dut.FLIP_SD * gauss();
        dut.vf_off1[i] = dut.FLIP_SD * gauss();
      end
      // reset, then calibrate
      @(negedge clk) rst_n = 1'b0;
      @(negedge clk);
      @(negedge clk) rst_n = 1'b1;
      cycles = 0;
      while (!done && cycles < 60) begin
        @(posedge clk);
        cycles++;
      end
      if (!done) begin
        $fatal(1, "error: die %0d never locked", n);
      end
      count[code]++;
      flagged += flag;
      if (cycles > cyc_max) cyc_max = cycles;
      sum += real'(code);
      sum2 += real'(code) * real'(code);
    end
    $display("dies = %0d", dies);
    for (int c = 0; c < 8; c++) $display("code%0d_dies = %0d", c, count[c]);
    $display("code_mean = %.3f", sum / dies);
    $display("code_sigma = %.3f", $sqrt((sum2 - sum * sum / dies) / (dies - 1)));
    $display("flagged_dies = %0d", flagged);
    $display("cycles_max = %0d", cyc_max);
    $finish(0);
  end

endmodule
