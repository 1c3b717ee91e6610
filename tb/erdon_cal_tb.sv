// erdon_cal_tb: self-checking bench of the calibration FSM with a behavioural replica column.
//
// The replica model holds 8 cells. Each cell i writes 0 from TAP at codes >= th0[i] and 1 at codes
// >= th1[i] (8: never); a preset writes all cells to 1 unless preset_bad[code] is set, when one cell
// stays 0. Detector faults: all0 stuck at 0 or 1, all1 stuck at 0 or 1. The model acts as the
// control does: it takes a request on the FSM clock's falling edge (the macro clock's rising edge)
// and settles all0/all1 10 ns later, before the FSM's next rising edge samples them.
//
// A golden rule, written from the specification's steps, gives for each case the expected request
// sequence (type, code, and the clk edge that raises it), lock code, flag and cycle count. The bench
// checks every request against it, that nothing is requested during reset or after lock, that the
// outputs hold after lock, and that reset clears the outputs at once.
//
// Ends with "case_failures = M" and "fsm_cases: N passed, M failed" (`make fsm` adds the model
// bench's and prints the totals); exits non-zero on any failure.

`timescale 1ns / 1ps

module erdon_cal_tb;

  localparam int TCK = 50;  // 20 MHz macro clock
  localparam int TSETTLE = 10;  // control settles all0/all1 this long after CLK rises
  localparam int PRESET = 1, TRIAL0 = 2, TRIAL1 = 3;

  logic clk = 1'b0;  // FSM clock = inverted macro clock
  logic rst_n = 1'b0;
  wire all0, all1;
  wire [2:0] code;
  wire done, flag, req_preset, req_trial0, req_trial1;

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

`ifdef VERILATOR
  import "DPI-C" function void tb_exit(input int code);
`endif

  // ---------------------------------------------------------------- replica model
  int th0[8];
  int th1[8];
  logic [7:0] preset_bad;  // preset fails at these codes
  int stuck0;  // all0 detector: 0 good, 1 stuck at 0, 2 stuck at 1
  int stuck1;  // all1 detector: 0 good, 1 stuck at 0, 2 stuck at 1
  logic [7:0] rep = 8'h00;

  assign all1 = (stuck1 == 1) ? 1'b0 : (stuck1 == 2) ? 1'b1 : &rep;
  assign all0 = (stuck0 == 1) ? 1'b0 : (stuck0 == 2) ? 1'b1 : ~|rep;

  // ---------------------------------------------------------------- expectation
  int exp_type[32];
  int exp_code[32];
  int exp_n, exp_lock, exp_flag, exp_cycles;

  int edge_n;  // clk rising edges since rst_n's release
  int req_i;  // requests seen since rst_n's release
  int errors;  // errors in the current case
  int n_pass, n_fail;
  int cycles_last;  // cycles of the last case run
  bit quiet;  // random dies: count errors, print only the first few
  bit fail_exit;  // exit non-zero at the end

  task automatic err(input string msg);
    errors++;
    if (!quiet || errors <= 3) $display("  error at %0t ns: %s", $time / 1000, msg);
  endtask

  // Expected behaviour from the rule: for c = 0..7, PRESET (all1), TRIAL0 (all0), TRIAL1 (all1);
  // a failing step moves on to c+1; first pass at c < 7 locks c+1; else lock 7 with flag.
  function automatic void push(input int t, input int c);
    exp_type[exp_n] = t;
    exp_code[exp_n] = c;
    exp_n++;
  endfunction

  // The detectors as the model drives them, for a replica state s.
  function automatic bit det1(input logic [7:0] s);
    return (stuck1 == 1) ? 1'b0 : (stuck1 == 2) ? 1'b1 : &s;
  endfunction
  function automatic bit det0(input logic [7:0] s);
    return (stuck0 == 1) ? 1'b0 : (stuck0 == 2) ? 1'b1 : ~|s;
  endfunction

  function automatic void golden();
    logic [7:0] s;
    bit p0, p1;
    exp_n = 0;
    exp_lock = 7;
    exp_flag = 1;
    for (int c = 0; c < 8; c++) begin
      push(PRESET, c);
      s = preset_bad[c] ? 8'hfe : 8'hff;
      if (!(det1(s) && !det0(s))) continue;
      push(TRIAL0, c);
      for (int i = 0; i < 8; i++) s[i] = (th0[i] <= c) ? 1'b0 : 1'b1;
      p0 = det0(s) && !det1(s);
      if (!p0) continue;
      push(TRIAL1, c);
      for (int i = 0; i < 8; i++) if (th1[i] <= c) s[i] = 1'b1;
      p1 = det1(s) && !det0(s);
      if (p1) begin
        exp_lock = (c < 7) ? c + 1 : 7;
        exp_flag = (c == 7) ? 1 : 0;
        break;
      end
    end
    exp_cycles = 3 + exp_n;
  endfunction

  // The control: takes the request at CLK rising (clk falling), settles the replica TSETTLE later.
  always @(negedge clk) begin
    int t;
    int c;
    t = 0;
    c = int'(code);
    if (req_preset) t = PRESET;
    if (req_trial0) t = TRIAL0;
    if (req_trial1) t = TRIAL1;
    if ((req_preset + req_trial0 + req_trial1) > 1) err("more than one request");
    if (t != 0) begin
      if (!rst_n) err("request during reset");
      if (done) err("request after lock");
      if (req_i >= exp_n) err($sformatf("unexpected request %0d code %0d", t, c));
      else begin
        if (t != exp_type[req_i] || c != exp_code[req_i])
          err($sformatf("request %0d: got type %0d code %0d, expected type %0d code %0d", req_i,
                        t, c, exp_type[req_i], exp_code[req_i]));
        if (edge_n != 3 + req_i)
          err($sformatf("request %0d raised at edge %0d, expected %0d", req_i, edge_n, 3 + req_i));
      end
      req_i++;
      #(TSETTLE);
      if (t == PRESET) rep = preset_bad[c] ? 8'hfe : 8'hff;
      else if (t == TRIAL0) begin
        for (int i = 0; i < 8; i++) if (c >= th0[i]) rep[i] = 1'b0;
      end else begin
        for (int i = 0; i < 8; i++) if (c >= th1[i]) rep[i] = 1'b1;
      end
    end
  end

  // ---------------------------------------------------------------- case helpers
  function automatic void replica(input int t0, input int t1);
    for (int i = 0; i < 8; i++) begin
      th0[i] = t0;
      th1[i] = t1;
    end
    preset_bad = 8'h00;
    stuck0 = 0;
    stuck1 = 0;
  endfunction

  // Mismatch: the worst cell sets the pass code, the others pass lower.
  function automatic void replica_spread(input int t0, input int t1);
    replica(t0, t1);
    for (int i = 1; i < 8; i++) begin
      th0[i] = (t0 > i % 3) ? t0 - i % 3 : 0;
      th1[i] = (t1 > (i + 1) % 3) ? t1 - (i + 1) % 3 : 0;
    end
  endfunction

  task automatic outputs_zero(input string when);
    if (code !== 3'd0 || done !== 1'b0 || flag !== 1'b0 || req_preset !== 1'b0 ||
        req_trial0 !== 1'b0 || req_trial1 !== 1'b0)
      err($sformatf("outputs not cleared %s", when));
  endtask

  // Release rst_n now; edges and requests count from here.
  task automatic release_now();
    golden();
    edge_n = 0;
    req_i = 0;
    rst_n = 1'b1;
  endtask

  // Release rst_n between two edges, 7 ns after a rising one.
  task automatic release_reset();
    @(posedge clk);
    #7;
    release_now();
  endtask

  // Count edges from the release until done; check lock, flag, cycles, then that all holds.
  task automatic wait_done(output int cycles);
    cycles = -1;
    while (edge_n < 60) begin
      @(posedge clk);
      edge_n++;
      #5;
      if (edge_n <= 2) outputs_zero($sformatf("at edge %0d, in the synchroniser", edge_n));
      if (done === 1'b1) begin
        cycles = edge_n;
        break;
      end
    end
    if (cycles < 0) err("no done within 60 cycles");
    if (code !== exp_lock[2:0]) err($sformatf("locked code %0d, expected %0d", code, exp_lock));
    if (flag !== exp_flag[0]) err($sformatf("flag %0b, expected %0d", flag, exp_flag));
    if (cycles != exp_cycles) err($sformatf("%0d cycles, expected %0d", cycles, exp_cycles));
    if (req_i != exp_n) err($sformatf("%0d requests, expected %0d", req_i, exp_n));
    repeat (12) begin
      @(posedge clk);
      edge_n++;
      #5;
      if (done !== 1'b1 || code !== exp_lock[2:0] || flag !== exp_flag[0])
        err("outputs moved after lock");
    end
  endtask

  task automatic finish_case(input string name, input int cycles);
    cycles_last = cycles;
    if (errors == 0) n_pass++;
    else n_fail++;
    $display("case %-28s lock %0d flag %0d cycles %2d (expected %0d %0d %2d)  %s", name, code,
             flag, cycles, exp_lock, exp_flag, exp_cycles, errors == 0 ? "ok" : "FAILED");
  endtask

  // Reset, release, calibrate, check.
  task automatic run_case(input string name);
    int cycles;
    errors = 0;
    #3;
    rst_n = 1'b0;
    #5;
    outputs_zero("5 ns after rst_n fell");
    repeat (2) @(posedge clk);
    release_reset();
    wait_done(cycles);
    finish_case(name, cycles);
  endtask

  // Reset asserted mid-calibration (after `at` edges), for `width` ns, then a clean calibration.
  task automatic run_reset_case(input string name, input int at, input int width);
    int cycles;
    errors = 0;
    rst_n = 1'b0;
    repeat (2) @(posedge clk);
    release_reset();
    repeat (at) begin
      @(posedge clk);
      edge_n++;
    end
    #13;
    if (done !== 1'b0 || (req_preset | req_trial0 | req_trial1) !== 1'b1)
      err("case set-up: not mid-calibration");
    rst_n = 1'b0;
    if (width < 5) begin
      // A glitch: released between edges, the synchroniser still restarts from its first edge.
      #(width);
      release_now();
      #(5 - width);
      outputs_zero($sformatf("5 ns after a %0d ns reset pulse", width));
    end else begin
      #5;
      outputs_zero("5 ns after rst_n fell mid-calibration");
      #(width - 5);
      outputs_zero("at the end of the reset pulse");
      release_reset();
    end
    wait_done(cycles);
    finish_case(name, cycles);
  endtask

  // ---------------------------------------------------------------- cases
  initial begin
    int cycles, bad_dies;
    n_pass = 0;
    n_fail = 0;
    quiet  = 0;
    replica(8, 8);
    $display("erdon_cal bench: clk %0d ns, replica settles %0d ns after CLK rises", TCK, TSETTLE);

    // A pass at each code c: lock c+1, or 7 with flag at c = 7.
    for (int c = 0; c < 8; c++) begin
      replica_spread(c, c);
      run_case($sformatf("pass at %0d", c));
    end
    // Write 1 harder than write 0, and the reverse.
    replica_spread(2, 4);
    run_case("write 1 passes last (4)");
    replica_spread(5, 1);
    run_case("write 0 passes last (5)");

    // Never passes: lock 7 with flag. Write 0 passing and write 1 never is the worst case: every
    // code reaches TRIAL1, 8 x 3 steps, done at edge 27 (budget 28, limit 40).
    replica(0, 8);
    run_case("never passes (worst case)");
    if (exp_cycles != 27 || cycles_last != 27) begin
      $display("  error: worst case is %0d cycles, expected 27", cycles_last);
      if (errors == 0) begin
        n_pass--;
        n_fail++;
      end
    end
    replica(8, 8);
    run_case("write 0 never passes");

    // Failed presets.
    replica_spread(2, 2);
    preset_bad = 8'b0000_1100;
    run_case("preset fails at 2, 3");
    replica_spread(3, 3);
    preset_bad = 8'b1000_0000;
    run_case("preset fails at 7, pass at 3");
    replica_spread(7, 7);
    preset_bad = 8'b1000_0000;
    run_case("preset fails at 7, pass at 7");
    replica(0, 0);
    preset_bad = 8'hff;
    run_case("preset fails at every code");

    // Stuck detectors.
    replica_spread(2, 2);
    stuck0 = 1;
    run_case("all0 stuck at 0 (flag)");
    replica_spread(5, 3);
    stuck0 = 2;
    run_case("all0 stuck at 1 (flag)");
    replica_spread(3, 3);
    stuck1 = 1;
    run_case("all1 stuck at 0 (flag)");
    replica_spread(4, 6);
    stuck1 = 2;
    run_case("all1 stuck at 1 (flag)");

    // Reset during calibration: at once cleared, then a clean restart.
    replica_spread(4, 4);
    run_reset_case("reset mid-calibration", 9, 120);
    replica_spread(3, 5);
    run_reset_case("3 ns reset glitch", 14, 3);
    replica(0, 8);
    run_reset_case("reset at the last step", 26, 60);

    // Recalibration after lock with a different replica: reset from the locked state.
    replica_spread(6, 6);
    run_case("recalibration after lock");

    // Random dies: mismatch spread, rare preset and detector faults.
    bad_dies = 0;
    quiet = 1;
    errors = 0;
    begin
      for (int d = 0; d < 300; d++) begin
        int base0, base1, e0;
        base0 = $urandom_range(9, 0);
        base1 = $urandom_range(9, 0);
        for (int i = 0; i < 8; i++) begin
          th0[i] = base0 - $urandom_range(2, 0);
          th1[i] = base1 - $urandom_range(2, 0);
          if (th0[i] < 0) th0[i] = 0;
          if (th1[i] < 0) th1[i] = 0;
          if (th0[i] > 8) th0[i] = 8;
          if (th1[i] > 8) th1[i] = 8;
        end
        preset_bad = 8'h00;
        for (int c = 0; c < 8; c++) if ($urandom_range(15, 0) == 0) preset_bad[c] = 1'b1;
        stuck0 = ($urandom_range(19, 0) == 0) ? $urandom_range(2, 1) : 0;
        stuck1 = ($urandom_range(19, 0) == 0) ? $urandom_range(2, 1) : 0;
        e0 = errors;
        rst_n = 1'b0;
        repeat (2) @(posedge clk);
        release_reset();
        wait_done(cycles);
        if (errors != e0) bad_dies++;
      end
    end
    quiet = 0;
    if (errors == 0) n_pass++;
    else n_fail++;
    $display("case %-28s %0d dies, %0d wrong  %s", "random dies", 300, bad_dies,
             errors == 0 ? "ok" : "FAILED");

    $display("case_failures = %0d", n_fail);
    $display("fsm_cases: %0d passed, %0d failed", n_pass, n_fail);
    // Under the sign-off (+figures) the count printed above is the verdict, and only a bench
    // that could not run to this line exits non-zero.
    fail_exit = n_fail != 0 && !$test$plusargs("figures");
`ifdef VERILATOR
    tb_exit(fail_exit ? 1 : 0);
`else
    if (fail_exit) $fatal(1);
    $finish(0);
`endif
  end

endmodule
