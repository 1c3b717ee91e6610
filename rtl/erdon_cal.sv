// erdon_cal: start-up calibration FSM of ERDON's negative-bitline write assist.
//
// For trial code c = 0, 1, .., 7 it asks the control for three replica writes, one a cycle:
//   PRESET  (req_preset): all 8 replica cells written to 1 at code 7 from VSS; passes if all1.
//   (each 'passes if' also needs the other detector low: see `ones` and `zeros` below)
//   TRIAL0  (req_trial0): write 0 from the +100 mV tap at code c;             passes if all0.
//   TRIAL1  (req_trial1): write 1 from the +100 mV tap at code c;             passes if all1.
// A failing step abandons code c at once and raises PRESET of c+1. The first code whose three steps
// pass, c < 7, locks c+1 (one guard step) with flag = 0; a pass at c = 7, or no pass at all, locks 7
// with flag = 1. After lock no request is raised again until rst_n; code, done and flag hold.
//
// Timing contract: clk is the inverted macro clock, so the FSM acts on the macro clock's falling
// edge. A request raised at clk edge k is run by the control in the half cycle after it, and all0/all1
// are stable at edge k+1, where the FSM samples them. Each request costs exactly one clk cycle, and
// all0/all1 need no synchroniser (they are settled a half cycle before they are sampled).
//
// Reset: rst_n asserts asynchronously on every flop; its release goes through a two-flop
// synchroniser whose output is a synchronous reset term of the state flops, so they see the release
// at edge 3 after rst_n's release, which raises PRESET of code 0, and edge
// 3 + n locks after n steps. Worst case, every code reaching TRIAL1: 8 x 3 = 24 steps, so done rises
// at clk edge 27 after rst_n's release (budget 28, limit 40). With edge 1 the first clk rising edge
// after the release, the cycle count is exactly 3 + (steps used), between 11 (every preset fails)
// and 27.
//
// Every output is a flop (Moore): the one-hot request flops and done are the state itself, the idle
// state being all of them low (reset, and the one cycle after the synchroniser).

module erdon_cal (
    input  logic       clk,         // inverted macro clock (FSM acts on CLK falling)
    input  logic       rst_n,       // asynchronous assert, synchronised release
    input  logic       all0,        // every replica cell holds 0
    input  logic       all1,        // every replica cell holds 1
    output logic [2:0] code,        // trial code during calibration, locked code after
    output logic       done,        // calibration finished, code locked
    output logic       flag,        // locked at the top code: no guard step left
    output logic       req_preset,  // write all replicas to 1, code 7 from VSS
    output logic       req_trial0,  // write 0 from TAP at code
    output logic       req_trial1   // write 1 from TAP at code
);

  // Two-flop reset synchroniser: asserts with rst_n, releases two clk edges after it.
  logic [1:0] sync_q;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) sync_q <= 2'b00;
    else        sync_q <= {sync_q[0], 1'b1};

  wire rst_sync_n = sync_q[1];

  // Result of the step sampled at this edge.
  wire busy      = req_preset | req_trial0 | req_trial1;
  // Both detectors must agree: a step passes only when its detector is high and the other one
  // low, so a detector stuck at either level fails every step and locks 7 with the flag (a
  // detector stuck at 1 would otherwise pass every trial it judges and lock too low a code).
  wire ones  = all1 & ~all0;
  wire zeros = all0 & ~all1;
  wire step_pass = (req_preset & ones) | (req_trial0 & zeros) | (req_trial1 & ones);
  wire step_fail = busy & ~step_pass;
  wire code_pass = req_trial1 & ones;          // third step of code c passed
  wire last_code = &code;                      // c = 7

  // State flops: rst_n clears them at once; the synchronised release enters as a next-state term,
  // so none of them leaves reset on the edge that clocks the synchroniser (review R6).
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      code       <= 3'd0;
      done       <= 1'b0;
      flag       <= 1'b0;
      req_preset <= 1'b0;
      req_trial0 <= 1'b0;
      req_trial1 <= 1'b0;
    end else if (!rst_sync_n) begin
      code       <= 3'd0;
      done       <= 1'b0;
      flag       <= 1'b0;
      req_preset <= 1'b0;
      req_trial0 <= 1'b0;
      req_trial1 <= 1'b0;
    end else if (!done) begin
      req_preset <= 1'b0;
      req_trial0 <= 1'b0;
      req_trial1 <= 1'b0;
      if (!busy) begin
        // Idle after the synchroniser: start at code 0.
        req_preset <= 1'b1;
      end else if (code_pass || step_fail) begin
        // Code c is finished: passed (lock c+1) or failed (try c+1); at c = 7 both lock 7 with flag.
        if (last_code) begin
          done <= 1'b1;
          flag <= 1'b1;
        end else begin
          code       <= code + 3'd1;
          done       <= code_pass;
          req_preset <= step_fail;
        end
      end else begin
        // Step passed, not the last of the code: next step of the same code.
        req_trial0 <= req_preset;
        req_trial1 <= req_trial0;
      end
    end

endmodule
