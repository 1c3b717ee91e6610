// ---------------------------------------------------------------------------------------------
// erdon_cal_model_tb: the calibration FSM around the real-number model: the FSM (inside
// rtl/erdon_model.sv) drives the model's replica, and each case checks code, cycles and flag
// ---------------------------------------------------------------------------------------------
// The model runs at its default parameters (its tt figures).  A die that needs code k has its
// eight replica cells' flip points set midway between the assisted levels of codes k-1 and k;
// a stuck detector is forced on the model's net.  Prints "model_failures = M" and
// "fsm_model: N passed, M failed"; with +figures exits 0 whatever M is, else 1 on a failure.

`timescale 1ns / 1ps

module erdon_cal_model_tb;

  logic clk = 1'b0, rst_n = 1'b0;
  wire [15:0] q;
  wire done, flag;
  wire [2:0] code;
  real vdd = 1.2, vss = 0.0;
  int n_pass = 0, n_fail = 0, steps, cycles;

  erdon_model dut (
      .CLK(clk), .EN(1'b0), .WE(1'b0), .A0(1'b0), .A1(1'b0), .A2(1'b0), .A3(1'b0),
      .D0(1'b0), .D1(1'b0), .D2(1'b0), .D3(1'b0), .D4(1'b0), .D5(1'b0), .D6(1'b0), .D7(1'b0),
      .D8(1'b0), .D9(1'b0), .D10(1'b0), .D11(1'b0), .D12(1'b0), .D13(1'b0), .D14(1'b0),
      .D15(1'b0),
      .Q0(q[0]), .Q1(q[1]), .Q2(q[2]), .Q3(q[3]), .Q4(q[4]), .Q5(q[5]), .Q6(q[6]), .Q7(q[7]),
      .Q8(q[8]), .Q9(q[9]), .Q10(q[10]), .Q11(q[11]), .Q12(q[12]), .Q13(q[13]), .Q14(q[14]),
      .Q15(q[15]),
      .RST_N(rst_n), .CAL_DONE(done), .CAL_FLAG(flag), .CODE0(code[0]), .CODE1(code[1]),
      .CODE2(code[2]), .VDD(vdd), .VSS(vss));

  // 20 MHz; the FSM acts on CLK falling
  always #25 clk = ~clk;

  // requests the FSM raised, counted on the edges where the replica takes them
  always @(posedge clk)
    if (rst_n && !done && (dut.req_preset || dut.req_trial0 || dut.req_trial1)) steps++;

  // every replica cell's flip points at VF (direction 0 and 1 alike, in volts above the
  // corner's nominal ones: the offset that puts them at the given levels)
  task automatic set_flip(input real v0, input real v1);
    for (int i = 0; i < 8; i++) begin
      dut.vf_off0[i] = v0 - dut.VF0_R;
      dut.vf_off1[i] = v1 - dut.VF1_R;
    end
  endtask

  // a die whose first passing code is k (0..7); k = 8: no code passes
  task automatic die_needing(input int k);
    real v0, v1;
    if (k == 0) begin
      v0 = dut.rep_level(0, 0) + 0.05;
      v1 = dut.rep_level(1, 0) + 0.05;
    end else if (k <= 7) begin
      v0 = 0.5 * (dut.rep_level(0, k) + dut.rep_level(0, k - 1));
      v1 = 0.5 * (dut.rep_level(1, k) + dut.rep_level(1, k - 1));
    end else begin
      v0 = dut.rep_level(0, 7) - 0.02;
      v1 = dut.rep_level(1, 7) - 0.02;
    end
    set_flip(v0, v1);
  endtask

  // reset, calibrate, and judge code, flag, cycles and the cycle contract (3 + steps)
  task automatic run_case(input string name, input int code_x, input logic flag_x,
                          input int cycles_x);
    @(negedge clk) rst_n = 1'b0;
    @(negedge clk);
    @(negedge clk);
    steps = 0;
    rst_n = 1'b1;
    cycles = 0;
    while (!done && cycles < 60) begin
      @(posedge clk);
      cycles++;
    end
    if (done && code == code_x && flag == flag_x && cycles == cycles_x && cycles == 3 + steps)
      n_pass++;
    else begin
      n_fail++;
      $display("FAIL %s: code %0d flag %0d cycles %0d steps %0d", name, code, flag, cycles,
               steps);
      $display("     expected code %0d flag %0d, %0d cycles", code_x, flag_x, cycles_x);
    end
  endtask

  initial begin
    // dies that need every code: k failing codes of two steps each, then three passing steps
    for (int k = 0; k <= 6; k++) begin
      die_needing(k);
      run_case($sformatf("die needing code %0d", k), k + 1, 1'b0, 6 + 2 * k);
    end
    die_needing(7);
    run_case("die needing code 7", 7, 1'b1, 20);
    die_needing(8);
    run_case("die that no code writes", 7, 1'b1, 19);
    // a stuck detector of each kind, on a die that code 0 writes
    die_needing(0);
    force dut.all0 = 1'b0;
    run_case("ALL0 stuck at 0", 7, 1'b1, 19);
    release dut.all0;
    force dut.all0 = 1'b1;
    run_case("ALL0 stuck at 1", 7, 1'b1, 11);
    release dut.all0;
    force dut.all1 = 1'b0;
    run_case("ALL1 stuck at 0", 7, 1'b1, 11);
    release dut.all1;
    force dut.all1 = 1'b1;
    run_case("ALL1 stuck at 1", 7, 1'b1, 19);
    release dut.all1;
    // and the same die again after the faults: code 1
    run_case("die needing code 0, after the stuck cases", 1, 1'b0, 6);
    $display("model_failures = %0d", n_fail);
    $display("fsm_model: %0d passed, %0d failed", n_pass, n_fail);
    if (n_fail != 0 && !$test$plusargs("figures")) $fatal(1, "%0d case(s) failed", n_fail);
    $finish(0);
  end

endmodule
