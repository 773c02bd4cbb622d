// ==========================================================================
// ondac_seq.sv    power-up sequencer and code register
// ==========================================================================

module ondac_seq #(
  parameter int SETTLE = 5
) (
  input  logic       clk,
  input  logic       pd,
  input  logic [5:0] d,
  output logic [5:0] code,
  output logic       en_bias,
  output logic       en_str,
  output logic       en_buf,
  output logic       pull_dn,
  output logic       ready
);

  if (SETTLE < 1) begin : check_settle
    $error("SETTLE must be at least 1");
  end

  localparam int WIDTH = $clog2(SETTLE + 2);

  function automatic logic [WIDTH-1:0] gray(input int value);
    return WIDTH'(value ^ (value >> 1));
  endfunction

  function automatic int ungray(input logic [WIDTH-1:0] value);
    int result = 0;
    for (int bit_index = WIDTH - 1; bit_index >= 0; bit_index--)
      result = (result << 1) | (value[bit_index] ^ (result & 1));
    return result;
  endfunction

  // Count states
  // The count is Gray coded and out_on has a flop of its own, so en_buf and
  // pull_dn are decoded by single gates that cannot glitch.
  localparam logic [WIDTH-1:0] CONFIRM = gray(0);
  localparam logic [WIDTH-1:0] FIRST   = gray(1);
  localparam logic [WIDTH-1:0] DONE    = gray(SETTLE + 1);

  logic             clk_held;
  logic             gclk;
  logic             gate;
  logic             sample_en;
  logic             load_en;
  logic             out_on;
  logic             pending;
  logic [WIDTH-1:0] count;
  logic             out_next;
  logic             pending_next;
  logic [WIDTH-1:0] count_next;
  logic [5:0]       sample;
  logic             changed;
  logic             done;
  logic             sample_open;
  logic             load_open;

  // ------------------------------------------------------------------------
  // Clocks
  // ------------------------------------------------------------------------

  // pd holds CLK of the gate high, so in power-down clk reaches one input of
  // one static cell and nothing behind it toggles. Releasing pd can only
  // lower CLK, so no gated edge coincides with the end of the reset.
  sg13g2_or2_1  clock_hold (.X(clk_held), .A(clk), .B(pd));
  sg13g2_lgcp_1 clock_gate (.GCLK(gclk), .CLK(clk_held), .GATE(gate));

  // The latch banks open in the low phase only. Their open signals come from
  // flops that switch just after a rising edge, so a NOR with the held clock
  // gives a clean enable without a second clock gate.
  sg13g2_nor2_1 sample_gate (.Y(sample_en), .A(clk_held), .B(~sample_open));
  sg13g2_nor2_1 load_gate   (.Y(load_en),   .A(clk_held), .B(~load_open));

  // ------------------------------------------------------------------------
  // Steps and ready count
  // ------------------------------------------------------------------------

  // out_on low:  count 0 before the first edge, FIRST with en_buf on
  // out_on high: FIRST to DONE, CONFIRM while a change is checked
  always_comb begin
    out_next   = 1'b1;
    count_next = FIRST;
    if (!out_on)
      out_next = (count != '0);
    else if (pending)
      count_next = (count == CONFIRM) ? FIRST : CONFIRM;
    else if (count == DONE)
      count_next = DONE;
    else if (ungray(count) <= SETTLE)
      count_next = gray(ungray(count) + 1);
  end

  // Only pending samples the comparator. The count and both latch banks act
  // on pending one edge later, so a change close to an edge cannot load the
  // code on an edge where the count does not clear.
  assign pending_next = changed | (pending & (count != CONFIRM));

  always_ff @(posedge gclk or posedge pd) begin
    if (pd) begin
      out_on  <= 1'b0;
      pending <= 1'b0;
      count   <= '0;
    end else begin
      out_on  <= out_next;
      pending <= pending_next;
      count   <= count_next;
    end
  end

  // ------------------------------------------------------------------------
  // Code register
  // ------------------------------------------------------------------------

  // sample follows d in the low phase before the first edge and before each
  // arming edge, and holds it for the whole next period. code copies sample
  // in the low phase after the first edge and after an edge that found d
  // still equal to sample.
  assign sample_open = (!out_on && count == '0) || (pending && count != CONFIRM);
  assign load_open   = !pending && (!out_on || count == FIRST);

  // Yosys maps a latch with a reset onto a plain latch and a gate on every
  // bit, so the banks are placed as cells. The sample bank is cleared too,
  // because pending samples it and would hold an unknown for good.
  for (genvar index = 0; index < 6; index++) begin : bank
    sg13g2_dlhrq_1 sample_latch (.Q(sample[index]), .D(d[index]), .GATE(sample_en),
                                 .RESET_B(~pd));
    sg13g2_dlhrq_1 code_latch   (.Q(code[index]), .D(sample[index]), .GATE(load_en),
                                 .RESET_B(~pd));
  end

  // A change reopens the gate through its latch and can shorten the edge it
  // meets. That is harmless, because with ready high pending is the only
  // flop whose input differs from its output.
  assign changed = (d != sample);
  assign done    = out_on & (count == DONE);
  assign gate    = ~done | pending | changed;

  // ------------------------------------------------------------------------
  // Outputs
  // ------------------------------------------------------------------------

  assign en_bias = ~pd;
  assign en_str  = ~pd;
  assign en_buf  = out_on | count[0];
  assign pull_dn = ~out_on;
  // ready waits for the low phase of the gated clock. pending and the count
  // settle while it is high, and a change that is withdrawn just after an
  // edge, or one that arrives just before the last counting edge, then gives
  // no pulse on ready.
  assign ready   = done & ~pending & ~changed & ~pd & ~gclk;

endmodule
