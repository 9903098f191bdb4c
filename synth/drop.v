// ==============================================================================
// drop.v              Sequential mapping design for the drop's library
// ==============================================================================
module seq_drop (
  input  wire       clk,
  input  wire       rst_n,
  input  wire       set_n,
  input  wire       bank_en,
  input  wire       latch_en,
  input  wire [8:0] d,
  output reg        pos_q,
  output reg        neg_q,
  output reg        high_q,
  output reg        low_q,
  output reg  [3:0] bank_q,
  output reg        async_q
);

  // ----------------------------------------------------------------------------
  // Edge registers
  // ----------------------------------------------------------------------------
  always @(posedge clk)
    pos_q <= d[0];

  always @(negedge clk)
    neg_q <= d[1];

  // ----------------------------------------------------------------------------
  // Latches
  // ----------------------------------------------------------------------------
  always @*
    if (latch_en)
      high_q = d[2];

  always @*
    if (!latch_en)
      low_q = d[3];

  // ----------------------------------------------------------------------------
  // Gated register bank
  // ----------------------------------------------------------------------------
  always @(posedge clk)
    if (bank_en)
      bank_q <= d[7:4];

  // ----------------------------------------------------------------------------
  // Asynchronous set and reset
  // ----------------------------------------------------------------------------
  // Reset wins when both are low. The library cell lets set win instead, so the
  // mapped netlist gates SETN with rst_n.
  always @(posedge clk or negedge rst_n or negedge set_n)
    if (!rst_n)
      async_q <= 1'b0;
    else if (!set_n)
      async_q <= 1'b1;
    else
      async_q <= d[8];

endmodule
