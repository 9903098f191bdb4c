// ==============================================================================
// icg.v               Clock gate model for a library without one
// ==============================================================================
// Read once per cell name with ICG_CELL defined. The latch is open while CLK
// is low, as in the kit's statetable (CLK ENA SE : IQ).
module `ICG_CELL (
  input  wire CLK,
  input  wire ENA,
  input  wire SE,
  output wire GCLK
);

  reg IQ;

  always @*
    if (!CLK)
      IQ = ENA | SE;

  assign GCLK = CLK & IQ;

endmodule
