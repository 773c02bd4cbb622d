// ==========================================================================
// ondac_seq.sv    power-up sequencer with ready count
// ==========================================================================

module ondac_seq #(
  parameter int SETTLE = 5
) (
  input  logic       clk,
  input  logic       pd,
  input  logic [5:0] d,
  output logic       en_bias,
  output logic       en_str,
  output logic       en_buf,
  output logic       pull_dn,
  output logic       ready
);

  if (SETTLE < 1) begin : check_settle
    $error("SETTLE must be at least 1");
  end

  logic              clk_held;
  logic              gclk;
  logic              code_clk;
  logic              gate;
  logic              buf_on;
  logic              out_on;
  logic [SETTLE-1:0] settle;
  logic [SETTLE:0]   settle_next;
  logic [5:0]        code;
  logic              steps_done;
  logic              changed;

  // ------------------------------------------------------------------------
  // Clock gate
  // ------------------------------------------------------------------------

  // pd holds CLK of the gate high, so in power-down clk reaches one input of
  // one static cell and nothing behind it toggles. Releasing pd can only
  // lower CLK, so no gated edge coincides with the end of the reset.
  sg13g2_or2_1  clock_hold (.X(clk_held), .A(clk), .B(pd));
  sg13g2_lgcp_1 clock_gate (.GCLK(gclk), .CLK(clk_held), .GATE(gate));

  // The code register holds while every step is set, so the edge that
  // restarts the count after ready never also clears the change flag and
  // ready cannot glitch high. A gate of its own holds it, where a hold
  // multiplexer on each bit would leak more in power-down.
  sg13g2_lgcp_1 code_gate  (.GCLK(code_clk), .CLK(clk_held), .GATE(~steps_done));

  // ------------------------------------------------------------------------
  // Steps
  // ------------------------------------------------------------------------

  // buf_on and out_on are the two synchroniser stages on pd release, so
  // buf_on alone may go metastable. A code change clears the settle count.
  assign settle_next = {settle, out_on};

  always_ff @(posedge gclk or posedge pd) begin
    if (pd) begin
      buf_on <= 1'b0;
      out_on <= 1'b0;
      settle <= '0;
    end else begin
      buf_on <= 1'b1;
      out_on <= buf_on;
      settle <= changed ? '0 : settle_next[SETTLE-1:0];
    end
  end

  always_ff @(posedge code_clk or posedge pd) begin
    if (pd)
      code <= '0;
    else
      code <= d;
  end

  assign steps_done = buf_on & out_on & (&settle);
  assign changed    = (d != code);
  assign gate       = ~steps_done | changed;

  // ------------------------------------------------------------------------
  // Outputs
  // ------------------------------------------------------------------------

  assign en_bias = ~pd;
  assign en_str  = ~pd;
  assign en_buf  = buf_on & ~pd;
  assign pull_dn = ~out_on | pd;
  assign ready   = steps_done & ~changed & ~pd;

endmodule
