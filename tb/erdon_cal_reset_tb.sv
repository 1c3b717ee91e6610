// ---------------------------------------------------------------------------------------------
// erdon_cal_reset_tb: reset of the calibration FSM's gate netlist from unknown flops (Icarus)
// ---------------------------------------------------------------------------------------------
// The kit's functional models start every flop at x. The clock runs before, during and after
// RST_N; all0/all1 stay x until the release, so the reset may not lean on them. Ends with
// "unknown_outputs = N": output bits (code, done, flag, req_*) x or z at any check from the
// assertion of rst_n to the fourth edge after its release.

`timescale 1ns / 1ps

module erdon_cal_reset_tb;

  localparam int TCK = 50;  // 20 MHz macro clock

  logic clk = 1'b0;  // FSM clock = inverted macro clock
  logic rst_n = 1'b1;
  logic all0 = 1'bx;
  logic all1 = 1'bx;
  wire [2:0] code;
  wire done, flag, req_preset, req_trial0, req_trial1;
  wire [7:0] outs = {code, done, flag, req_preset, req_trial0, req_trial1};

  erdon_cal dut (
      .clk(clk),
      .rst_n(rst_n),
      .all0(all0),
      .all1(all1),
      .code(code),
      .done(done),
      .flag(flag),
      .req_preset(req_preset),
      .req_trial0(req_trial0),
      .req_trial1(req_trial1)
  );

  always #(TCK / 2) clk = ~clk;

  logic [7:0] seen_unknown = 8'h00;  // output bits found x or z at some check

  function automatic logic [7:0] unknown_bits(input logic [7:0] v);
    for (int i = 0; i < 8; i++) unknown_bits[i] = (v[i] === 1'bx) || (v[i] === 1'bz);
  endfunction

  task automatic check(input string at);
    seen_unknown |= unknown_bits(outs);
    $display("%-26s code %b done %b flag %b req %b%b%b", at, code, done, flag, req_preset,
             req_trial0, req_trial1);
  endtask

  int unknown_before;

  initial begin
    // Two edges with rst_n high: the state flops keep their unknown power-up value.
    repeat (2) @(posedge clk);
    #10;
    check("before reset");
    unknown_before = $countones(seen_unknown);
    seen_unknown = 8'h00;

    // Asynchronous assertion between edges, then three edges in reset.
    rst_n = 1'b0;
    #5 check("rst_n low, no edge");
    for (int k = 1; k <= 3; k++) begin
      @(posedge clk);
      #10 check($sformatf("rst_n low, edge %0d", k));
    end

    // Release between edges with the replica idle (neither detector high).
    #10;
    all0  = 1'b0;
    all1  = 1'b0;
    rst_n = 1'b1;
    for (int k = 1; k <= 4; k++) begin
      @(posedge clk);
      #10 check($sformatf("released, edge %0d", k));
    end

    $display("unknown_before = %0d", unknown_before);
    $display("unknown_outputs = %0d", $countones(seen_unknown));
    // A netlist whose outputs are known before any reset proves nothing about the reset.
    if (unknown_before == 0) $fatal(1, "no output unknown before reset: models set the flops");
    $finish(0);
  end

endmodule
