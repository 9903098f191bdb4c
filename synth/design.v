// ==============================================================================
// design.v            Sequential mapping sample for the written library
// ==============================================================================
module seq_sample (
  input  wire       clk,
  input  wire       rst_n,
  input  wire       set_n,
  input  wire       load,
  input  wire       bank_en,
  input  wire       latch_en,
  input  wire       scan_en,
  input  wire       scan_in,
  input  wire [3:0] d,
  output reg        hold_q,
  output reg  [3:0] bank_q,
  output reg        pos_q,
  output reg        neg_q,
  output reg        async_q,
  output wire       scan_qn
);

  // ----------------------------------------------------------------------------
  // Enabled register
  // ----------------------------------------------------------------------------
  always @(posedge clk)
    if (load)
      hold_q <= d[0];

  // ----------------------------------------------------------------------------
  // Gated register bank
  // ----------------------------------------------------------------------------
  always @(posedge clk)
    if (bank_en)
      bank_q <= d;

  // ----------------------------------------------------------------------------
  // Latches
  // ----------------------------------------------------------------------------
  always @*
    if (latch_en)
      pos_q = d[1];

  always @*
    if (!latch_en)
      neg_q = d[2];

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
      async_q <= d[3];

  // ----------------------------------------------------------------------------
  // Scan flop
  // ----------------------------------------------------------------------------
  SDFHx2_ASAP7_75t_L scan_flop (
    .CLK (clk),
    .SE  (scan_en),
    .D   (hold_q),
    .SI  (scan_in),
    .QN  (scan_qn)
  );

endmodule
