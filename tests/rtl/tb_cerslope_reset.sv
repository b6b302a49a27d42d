// Reset test of cerslope_ctrl: no output bit may be unknown after reset
`timescale 1ns/1ps

module tb_cerslope_reset;

  localparam realtime PERIOD = 50ns;
  localparam int      FRAME  = 288;
  localparam int      BITS   = 14;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       comp;
  logic       sample, reset, charge, bypass, over, valid;
  logic [7:0] code;

  cerslope_ctrl dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  // unknown output bits
  // Each bit is counted once, the first time it is seen as x or z. Checks
  // run only while watching is set, from the fall of rst_n on.
  logic [BITS-1:0] seen = '0;
  logic            watching = 1'b0;
  int              shown = 0;

  function automatic logic [BITS-1:0] outputs();
    return {sample, reset, charge, bypass, over, valid, code};
  endfunction

  task automatic check(input string where);
    logic [BITS-1:0] now;
    now = outputs();
    for (int bit_index = 0; bit_index < BITS; bit_index++)
      if (now[bit_index] !== 1'b0 && now[bit_index] !== 1'b1 && !seen[bit_index]) begin
        seen[bit_index] = 1'b1;
        if (shown < 10) begin
          $display("unknown output bit %0d (%b) %s at %0.1f ns", bit_index, now[bit_index], where,
                   $realtime);
          shown++;
        end
      end
  endtask

  always @(posedge clk)
    if (watching) begin
      #1ns check("after an edge");
      #(PERIOD - 2ns) check("before an edge");
    end

  task automatic edges(input int count);
    repeat (count) @(posedge clk);
  endtask

  // One charge phase, entered a clock before its edge: the comparator turns
  // known 5 ns before the charge edge, is high until 150 edges after it,
  // low to the end of the phase, and unknown again from sample and reset.
  task automatic charge_phase();
    #(PERIOD - 5ns) comp = 1'b1;
    edges(1 + 150);
    comp = 1'b0;
    edges(131);
    comp = 1'bx;
  endtask

  // Reset with the comparator unknown, released between edges. The
  // comparator stays unknown through sample and reset and turns known 5 ns
  // before the charge edge, the first one whose sample the search may use.
  // It is then high until the middle of the charge phase.
  task automatic reset_and_run(input realtime offset, input int held_edges);
    #offset rst_n = 1'b0;
    comp = 1'bx;
    watching = 1'b1;
    #1ns check("just after reset asserts");
    edges(held_edges);
    #(PERIOD / 3) rst_n = 1'b1;
    check("at release");

    // the first frame after the release, whose result is dropped, then the
    // second and the valid pulse that ends it; the comparator is unknown
    // again through the second frame's sample and reset, from cycle 285
    edges(6);
    charge_phase();
    edges(5);
    charge_phase();
    edges(3);
  endtask

  initial begin
    // every flop and rst_n start unknown, as at power-up
    rst_n = 1'bx;
    comp  = 1'bx;
    edges(2);
    reset_and_run(7ns, 3);

    // a second reset in the middle of a charge phase
    edges(100);
    comp = 1'b0;
    reset_and_run(11ns, 2);

    $display("reset_unknowns = %0d", $countones(seen));
    $finish;
  end

endmodule
