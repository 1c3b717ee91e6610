// ---------------------------------------------------------------------------------------------
// erdon_model_tb: the model bench's run of rtl/erdon_model.sv at one corner: calibration from
// reset, then reads of rows 14 and 15 of column 15 timed from CLK to Q15, as the transistors'
// one-read deck does
// ---------------------------------------------------------------------------------------------
// The corner's parameters come from the generated include erdon_model_params.svh (the model
// bench writes it in its run folder, with VDD).  Prints "name = value" lines; exits 1 when
// calibration never locks or a read gives the wrong bit.

`timescale 1ns / 1ps

module erdon_model_tb;

`include "erdon_model_params.svh"

  logic clk = 1'b0, en = 1'b0, we = 1'b0, rst_n = 1'b0;
  logic [3:0] a = 4'd0;
  logic [15:0] d = 16'h0000;
  wire [15:0] q;
  wire done, flag;
  wire [2:0] code;
  real vdd = VDD_V, vss = 0.0;
  real t_clk, t_rise = -1.0, t_fall = -1.0;
  int cycles = 0, errors = 0, c_pass;
  real m_pass, m_fail;

  erdon_model #(`ERDON_MODEL_PARAMS) dut (
      .CLK(clk), .EN(en), .WE(we), .A0(a[0]), .A1(a[1]), .A2(a[2]), .A3(a[3]),
      .D0(d[0]), .D1(d[1]), .D2(d[2]), .D3(d[3]), .D4(d[4]), .D5(d[5]), .D6(d[6]), .D7(d[7]),
      .D8(d[8]), .D9(d[9]), .D10(d[10]), .D11(d[11]), .D12(d[12]), .D13(d[13]), .D14(d[14]),
      .D15(d[15]),
      .Q0(q[0]), .Q1(q[1]), .Q2(q[2]), .Q3(q[3]), .Q4(q[4]), .Q5(q[5]), .Q6(q[6]), .Q7(q[7]),
      .Q8(q[8]), .Q9(q[9]), .Q10(q[10]), .Q11(q[11]), .Q12(q[12]), .Q13(q[13]), .Q14(q[14]),
      .Q15(q[15]),
      .RST_N(rst_n), .CAL_DONE(done), .CAL_FLAG(flag), .CODE0(code[0]), .CODE1(code[1]),
      .CODE2(code[2]), .VDD(vdd), .VSS(vss));

  // 20 MHz from 20 ns; RST_N released at 105 ns (the cal deck's times)
  initial begin
    #20;
    forever begin
      clk = 1'b1;
      t_clk = $realtime;
      #25 clk = 1'b0;
      #25;
    end
  end

  // cycles as the cal deck counts them: whole cycles from RST_N's release to CAL_DONE
  real t_done = -1.0;
  always @(posedge done) t_done = $realtime;

  always @(posedge q[15]) if (t_rise < 0.0 && done) t_rise = $realtime - t_clk;
  always @(negedge q[15]) if (t_fall < 0.0 && t_rise > 0.0) t_fall = $realtime - t_clk;

  task automatic access(input logic w, input int row, input logic [15:0] data);
    @(negedge clk);
    en = 1'b1;
    we = w;
    a = row[3:0];
    d = data;
    @(negedge clk);
    en = 1'b0;
    we = 1'b0;
  endtask

  initial begin
    #105 rst_n = 1'b1;
    while (!done && cycles < 60) begin
      @(posedge clk);
      cycles++;
    end
    if (!done) begin
      $fatal(1, "error: the model's calibration never locked");
    end
    @(posedge clk);
    access(1'b1, 14, 16'h0000);
    access(1'b1, 15, 16'hFFFF);
    access(1'b0, 14, 16'h0000);
    errors += (q !== 16'h0000);
    access(1'b0, 15, 16'h0000);
    errors += (q !== 16'hFFFF);
    access(1'b0, 14, 16'h0000);
    errors += (q !== 16'h0000);
    if (errors != 0 || t_rise < 0.0 || t_fall < 0.0) begin
      $display("error: the model's reads gave %0d wrong words (Q15 rise %f, fall %f ns)",
               errors, t_rise, t_fall);
      $fatal(1, "error: wrong reads");
    end
    $display("model_code = %0d", code);
    $display("model_flag = %0d", flag);
    $display("model_cycles = %0d", $rtoi($ceil((t_done - 105.0) / 50.0)));
    $display("model_access_ns = %.4f", t_rise > t_fall ? t_rise : t_fall);
    // decision margins: the passing code's smaller trial margin, the code below's failing one
    if (!flag && code >= 1) begin
      c_pass = code - 1;
      m_pass = dut.m0[c_pass] < dut.m1[c_pass] ? dut.m0[c_pass] : dut.m1[c_pass];
      $display("model_margin_pass_mv = %.2f", 1e3 * m_pass);
      if (c_pass >= 1) begin
        m_fail = dut.m0[c_pass-1] < 0.0 ? dut.m0[c_pass-1] : dut.m1[c_pass-1];
        $display("model_margin_fail_mv = %.2f", -1e3 * m_fail);
      end
    end
    $display("model_split_mv = %.2f", 1e3 * dut.split_at_sae());
    $display("model_blm_mean_mv = %.2f", 1e3 * dut.blm_mean(code));
    $display("model_blm_mu_sigma = %.2f", dut.blm_mean(code) / dut.FLIP_SD);
    $finish(0);
  end

endmodule
