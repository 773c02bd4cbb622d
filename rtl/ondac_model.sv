// ==========================================================================
// ondac_model.sv    real-number model of the ONDAC macro
// ==========================================================================

`timescale 1ns / 1ps

module ondac_model #(
  parameter real GAIN_ERR      = -0.0558,
  parameter real OFFSET_V      = 8.085e-3,
  parameter real SLEW_V_PER_NS = 0.0625,
  parameter real TAU_NS        = 8.2,
  parameter real DELAY_NS      = 29.5,
  parameter real STEP_NS       = 0.05
) (
  input  real        vref_hi,
  input  real        vref_lo,
  input  real        ibias,
  input  logic [5:0] d,
  input  logic       pd,
  input  logic       clk,
  output real        vout,
  output logic       ready
);

  // Integration stops within this of the target and vout takes the target
  // exactly, so a settled model schedules no more steps.
  localparam real REST_V = 1e-9;

  logic [5:0] code;
  logic       en_bias;
  logic       en_str;
  logic       en_buf;
  logic       pull_dn;
  real        released;

  ondac_seq seq (
    .clk     (clk),
    .pd      (pd),
    .d       (d),
    .code    (code),
    .en_bias (en_bias),
    .en_str  (en_str),
    .en_buf  (en_buf),
    .pull_dn (pull_dn),
    .ready   (ready)
  );

  // ------------------------------------------------------------------------
  // Transfer
  // ------------------------------------------------------------------------

  // An unknown code or pull-down gives NaN on vout, which fails every
  // comparison a testbench makes with it. Only the pull-down clears it.
  function automatic real unknown();
    return $bitstoreal(64'h7ff8_0000_0000_0000);
  endfunction

  function automatic real level(input logic [5:0] value);
    if ($isunknown(value))
      return unknown();
    return vref_lo + value * (vref_hi - vref_lo) / 64.0 * (1.0 + GAIN_ERR) + OFFSET_V;
  endfunction

  // ------------------------------------------------------------------------
  // Pull-down
  // ------------------------------------------------------------------------

  always @(pull_dn) begin
    if (pull_dn === 1'b1)
      vout = 0.0;
    else if (pull_dn === 1'b0)
      released = $realtime;
    else
      vout = unknown();
  end

  // ------------------------------------------------------------------------
  // Slew and pole
  // ------------------------------------------------------------------------

  task automatic advance();
    real target, rate, next;
    target = level(code);
    if ($realtime - released < DELAY_NS - 1e-6)
      return;
    if (target != target) begin
      vout = target;
      return;
    end
    rate = (target - vout) / TAU_NS;
    if (rate > SLEW_V_PER_NS)
      rate = SLEW_V_PER_NS;
    else if (rate < -SLEW_V_PER_NS)
      rate = -SLEW_V_PER_NS;
    next = vout + rate * STEP_NS;
    vout = ((next - target) < REST_V && (target - next) < REST_V) ? target : next;
  endtask

  initial begin
    vout = (pull_dn === 1'b1) ? 0.0 : unknown();
    forever begin
      if (pull_dn !== 1'b0 || vout == level(code) || vout != vout) begin
        @(pull_dn, code, vref_hi, vref_lo);
      end else begin
        #(STEP_NS);
        if (pull_dn === 1'b0)
          advance();
      end
    end
  end

endmodule
