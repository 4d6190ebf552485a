module gusq_seq (
  input  logic clk,
  input  logic en,
  output logic pwr_on,
  output logic buf_on,
  output logic ready
);

  logic       gated_clock;
  logic [3:0] edges;

  // The clock gate is the only cell on clk, so that nothing behind it toggles
  // while en is low. Its latch is transparent while clk is low, so en is
  // launched from a falling edge and counted from the next rising one.
  sg13g2_lgcp_1 clock_gate (
    .GCLK (gated_clock),
    .CLK  (clk),
    .GATE (en)
  );

  // thermometer count of rising edges
  // Only the first stage sees en released near an edge, because the others
  // still hold zeros. A late or marginal release there costs one edge at most
  // and has a whole period to resolve.
  always_ff @(posedge gated_clock or negedge en)
    if (!en) edges <= '0;
    else     edges <= {edges[2:0], 1'b1};

  // drivers of the header gate and the buffer enables
  sg13g2_buf_2 power_driver (
    .X (pwr_on),
    .A (en)
  );

  sg13g2_buf_2 buffer_driver (
    .X (buf_on),
    .A (edges[1])
  );

  assign ready = edges[3];

endmodule
