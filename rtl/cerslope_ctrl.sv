// Conversion control of the single-slope converter. A counter steps through a
// frame of 288 cycles and drives the sample, reset and charge phases from flops.
// The comparator passes a two-flop synchroniser, and the first low seen in the
// charge phase, less the synchroniser's two cycles, becomes the nine-bit result
// {over, code}, or 511 if the ramp never crossed, at the edge that begins cycle 287.
// After reset the bias filter is bypassed through the first frame, whose result
// is dropped, so the first valid result comes from a settled ramp current.

module cerslope_ctrl (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       comp,
  output logic       sample,
  output logic       reset,
  output logic       charge,
  output logic       bypass,
  output logic [7:0] code,
  output logic       over,
  output logic       valid
);

  localparam int unsigned FRAME_LAST    = 287;
  localparam int unsigned SAMPLE_FIRST  = 285;
  localparam int unsigned SAMPLE_LAST   = 0;
  localparam int unsigned RESET_LAST    = 2;
  localparam int unsigned CHARGE_FIRST  = 4;
  localparam int unsigned CHARGE_LAST   = 284;
  localparam int unsigned LATENCY       = 2;
  localparam logic [8:0]  NO_CROSSING   = 9'd511;

  // synchronisers
  // The reset is cleared at once and released two edges later. The
  // comparator is cleared by the released reset, so it is never sampled
  // while the control is still in reset.
  logic rst_sync_n, comp_sync;

  cerslope_sync reset_synchroniser (.clk, .clear_n(rst_n), .d(1'b1), .q(rst_sync_n));
  cerslope_sync comp_synchroniser (.clk, .clear_n(rst_sync_n), .d(comp), .q(comp_sync));

  // frame counter
  // The counter holds the cycle that the next edge begins, so that its reset
  // value of 0 starts the first frame at the first edge after reset.
  logic [8:0] upcoming;

  always_ff @(posedge clk or negedge rst_sync_n)
    if (!rst_sync_n)
      upcoming <= '0;
    else if (upcoming == 9'(FRAME_LAST))
      upcoming <= '0;
    else
      upcoming <= upcoming + 9'd1;

  // phases
  // Sample and reset start at charge edge 281, whose comparator sample is
  // the last that a decision reads, and charge ends there. The comparator is
  // off while sampling and needs three cycles to settle before the next
  // charge edge, so sample ends two cycles before reset.
  logic in_sample, in_reset;

  assign in_sample = upcoming <= 9'(SAMPLE_LAST) || upcoming >= 9'(SAMPLE_FIRST);
  assign in_reset  = upcoming <= 9'(RESET_LAST) || upcoming >= 9'(SAMPLE_FIRST);

  always_ff @(posedge clk or negedge rst_sync_n)
    if (!rst_sync_n) begin
      sample <= 1'b0;
      reset  <= 1'b1;
      charge <= 1'b0;
    end else begin
      sample <= in_sample;
      reset  <= in_reset;
      charge <= upcoming >= 9'(CHARGE_FIRST) && upcoming <= 9'(CHARGE_LAST);
    end

  // filter bypass
  // Closed from reset through the first frame. It opens at the edge that
  // begins cycle 287, inside the next sample and reset phase, so no ramp is
  // charging when its charge lands on the gate line.
  always_ff @(posedge clk or negedge rst_sync_n)
    if (!rst_sync_n)
      bypass <= 1'b1;
    else if (upcoming == 9'(FRAME_LAST))
      bypass <= 1'b0;

  // crossing search
  // Edge j of the charge phase begins cycle 4 + j and looks at comp_sync,
  // which shows the comparator as it stood at charge edge j - 2. The search
  // starts at j = 2, so only the comparator from the charge edge on counts.
  // Earlier samples fall in reset, where the comparator may still be
  // recovering from the previous ramp, and a low there must not read 0.
  logic       found;
  logic [8:0] crossing;
  logic       first_low;
  logic [8:0] latched;
  logic [8:0] result;

  assign first_low = upcoming >= 9'(CHARGE_FIRST + LATENCY) && !found && !comp_sync;
  assign latched   = upcoming - 9'(CHARGE_FIRST + LATENCY);
  assign result    = first_low ? latched : crossing;

  always_ff @(posedge clk or negedge rst_sync_n)
    if (!rst_sync_n) begin
      found    <= 1'b0;
      crossing <= '0;
    end else if (upcoming == 9'd0) begin
      found    <= 1'b0;
      crossing <= NO_CROSSING;
    end else if (first_low) begin
      found    <= 1'b1;
      crossing <= latched;
    end

  // result
  // The first frame's result comes from a bias still on its bypass and is
  // dropped.
  logic publish;

  assign publish = upcoming == 9'(FRAME_LAST) && !bypass;

  always_ff @(posedge clk or negedge rst_sync_n)
    if (!rst_sync_n) begin
      code  <= '0;
      over  <= 1'b0;
      valid <= 1'b0;
    end else begin
      valid <= publish;
      if (publish)
        {over, code} <= result;
    end

endmodule
