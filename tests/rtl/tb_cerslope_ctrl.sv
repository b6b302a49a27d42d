// Self-checking testbench of cerslope_ctrl
`timescale 1ns/1ps

module tb_cerslope_ctrl;

  localparam realtime PERIOD = 50ns;
  localparam int      FRAME  = 288;
  localparam realtime NONE   = -1ns;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       comp = 1'b1;
  logic       sample, reset, charge, bypass, over, valid;
  logic [7:0] code;

  cerslope_ctrl dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  int failures = 0;

  task automatic fail(input string what);
    failures++;
    $display("FAIL %s at %0.1f ns", what, $realtime);
  endtask

  // Icarus gives $isunknown of a concatenation as 1, so reduce with xor
  function automatic bit unknown();
    return ^{sample, reset, charge, bypass, code, over, valid} === 1'bx;
  endfunction

  // frame checker
  // The third edge after rst_n rises must begin cycle 0 of the first frame.
  // Sample and reset of a frame after the first begin at cycle 285 of the
  // frame before. The first frame keeps the bias bypass closed up to its
  // cycle 287 and raises no valid.
  logic       released = 1'b0;
  int         edges = 0;
  int         cycle = -1;
  int         frame = -1;
  logic [8:0] held = '0;
  logic [8:0] reported;
  event       frame_begun, result_out;

  always @(posedge clk) begin
    if (released) begin
      edges++;
      cycle = edges >= 3 ? (edges - 3) % FRAME : -1;
      frame = edges >= 3 ? (edges - 3) / FRAME : -1;
      if (cycle == 0)
        ->frame_begun;
    end

    #1ns;
    if (unknown())
      fail("unknown output");
    if (cycle < 0) begin
      if (sample !== 1'b0 || reset !== 1'b1 || charge !== 1'b0 || bypass !== 1'b1
          || valid !== 1'b0 || {over, code} !== held)
        fail("reset state");
    end else begin
      if (sample !== (cycle <= 0 || cycle >= 285))
        fail($sformatf("sample in cycle %0d", cycle));
      if (reset !== (cycle <= 2 || cycle >= 285))
        fail($sformatf("reset in cycle %0d", cycle));
      if (charge !== (cycle >= 4 && cycle <= 284))
        fail($sformatf("charge in cycle %0d", cycle));
      if (bypass !== (frame == 0 && cycle < FRAME - 1))
        fail($sformatf("bypass in frame %0d cycle %0d", frame, cycle));
      if (valid !== (frame > 0 && cycle == FRAME - 1))
        fail($sformatf("valid in frame %0d cycle %0d", frame, cycle));
      if (valid) begin
        held     = {over, code};
        reported = {over, code};
        ->result_out;
      end else if ({over, code} !== held) begin
        fail($sformatf("result changed in frame %0d cycle %0d", frame, cycle));
      end
    end
  end

  // cases
  // Times are from the edge that begins cycle 0. Charge edge j begins cycle
  // 4 + j. A fall placed 17 ns before the edge that begins cycle 2 + j is
  // first shown low by the synchroniser to edge j.
  function automatic realtime at_j(input int j);
    return (2 + j) * PERIOD - 17ns;
  endfunction

  function automatic realtime at_edge(input int k);
    return (4 + k) * PERIOD;
  endfunction

  task automatic run_case(input string name, input bit raise, input realtime fall,
                          input realtime rise, input realtime refall,
                          input int expected);
    realtime start;
    string   verdict;

    @(frame_begun);
    start = $realtime;
    if (raise)
      #3ns comp = 1'b1;
    if (fall >= 0ns) begin
      #(start + fall - $realtime) comp = 1'b0;
      if (rise >= 0ns) begin
        #(start + rise - $realtime) comp = 1'b1;
        #(start + refall - $realtime) comp = 1'b0;
      end
    end

    @(result_out);
    if (reported !== 9'(expected))
      fail($sformatf("case %s", name));
    verdict = reported === 9'(expected) ? "ok" : "FAIL";
    $display("case %s result %0d expected %0d %s", name, reported, expected, verdict);
  endtask

  // stimulus
  bit reset_ok;

  // rst_n starts unknown, because a flop sees no negedge from an initial 0
  initial begin
    #1ns rst_n = 1'b0;
    #99ns;
    if (unknown() || reset !== 1'b1
        || {sample, charge, valid, over, code} !== '0)
      fail("state while rst_n is low");

    #37.3ns rst_n = 1'b1;
    released = 1'b1;

    // The first frame converts with the bypass closed and its result is
    // dropped, so the first case runs in the second frame.
    @(frame_begun);
    #(at_j(100)) comp = 1'b0;
    @(frame_begun);
    if ({over, code} !== 9'd0) begin
      fail("first frame published a result");
      $display("case first_frame_dropped FAIL");
    end else begin
      $display("case first_frame_dropped ok");
    end

    run_case("high_all_frame",  1, NONE,                 NONE,     NONE,       511);
    run_case("fall_j130",       1, at_j(130),            NONE,     NONE,       128);
    run_case("fall_j283",       1, at_j(283),            NONE,     NONE,       281);
    run_case("low_all_frame",   0, NONE,                 NONE,     NONE,         0);
    run_case("fall_in_sample",  1, 0 * PERIOD + 11ns,    NONE,     NONE,         0);
    run_case("fall_in_wake",    1, 1 * PERIOD + 11ns,    NONE,     NONE,         0);
    run_case("fall_at_release", 1, 3 * PERIOD + 0.3ns,   NONE,     NONE,         0);
    run_case("fall_in_hold",    1, 3 * PERIOD + 20ns,    NONE,     NONE,         0);
    run_case("low_at_charge",   1, at_edge(0) - 3ns,     NONE,     NONE,         0);
    run_case("fall_after_charge", 1, at_edge(0) + 5ns,   NONE,     NONE,         1);
    run_case("fall_j0",         1, at_j(0),              NONE,     NONE,         0);
    run_case("fall_j1",         1, at_j(1),              NONE,     NONE,         0);
    run_case("fall_j2",         1, at_j(2),              NONE,     NONE,         0);
    run_case("fall_j3",         1, at_j(3),              NONE,     NONE,         1);
    run_case("fall_j257",       1, at_j(257),            NONE,     NONE,       255);
    run_case("fall_j258",       1, at_j(258),            NONE,     NONE,       256);
    run_case("fall_j284",       1, at_j(284),            NONE,     NONE,       511);
    run_case("fall_before_edge", 1, at_edge(99) - 0.3ns, NONE,     NONE,        99);
    run_case("fall_after_edge", 1, at_edge(99) + 0.3ns,  NONE,     NONE,       100);
    run_case("fall_before_k281", 1, at_edge(281) - 0.3ns, NONE,    NONE,       281);
    run_case("fall_after_k281", 1, at_edge(281) + 0.3ns, NONE,     NONE,       511);
    run_case("fall_before_k282", 1, at_edge(282) - 0.3ns, NONE,    NONE,       511);
    run_case("fall_after_k282", 1, at_edge(282) + 0.3ns, NONE,     NONE,       511);
    run_case("fall_rise_fall",  1, at_j(40) + 3.7ns,     at_j(60), at_j(100),   38);
    // low through reset, as a comparator still recovering from the last ramp
    run_case("low_in_reset",    1, 5ns,       2 * PERIOD + 30ns, at_j(130),        128);
    run_case("low_until_charge", 1, 5ns,      at_edge(0) - 6ns,  at_j(50),          48);
    run_case("high_at_charge_only", 1, 5ns,   at_edge(0) - 6ns,  at_edge(0) + 8ns,   1);
    run_case("fall_j0_again",   1, at_j(0) + 9.1ns,      NONE,     NONE,         0);
    run_case("fall_after_charge_end", 1, 286 * PERIOD + 10ns, NONE,  NONE,       511);

    // asynchronous reset in the middle of a charge phase, then the same
    // sequence as after power-up: the bypass closes at once, the first
    // frame publishes nothing, and the second converts
    @(frame_begun);
    #(PERIOD * 140 + 7.7ns) rst_n = 1'b0;
    released = 1'b0;
    cycle = -1;
    frame = -1;
    #2ns;
    reset_ok = sample === 1'b0 && reset === 1'b1 && charge === 1'b0 && bypass === 1'b1
               && valid === 1'b0 && {over, code} === 9'd0;
    if (!reset_ok)
      fail("asynchronous reset");
    if (reset_ok)
      $display("case async_reset ok");
    else
      $display("case async_reset FAIL");
    held = '0;

    #(3 * PERIOD + 11.1ns) rst_n = 1'b1;
    edges = 0;
    released = 1'b1;
    @(frame_begun);
    #(at_j(30)) comp = 1'b0;
    run_case("after_reset_fall_j77", 1, at_j(77),   NONE,     NONE,          75);

    $display("bench_failures = %0d", failures);
    $finish;
  end

endmodule
