// ==========================================================================
// ondac_model.sv    real-number model of the ONDAC macro
// ==========================================================================

`timescale 1ns / 1ps

// Typical corner, from the model bench's block runs at tt. Gain error and
// offset are the line through the inl deck's 64 levels. The hold after the
// pull-down lets go and the pole come from the follower's step deck. The
// model has one slew. Its default is the follower's slew without the tail
// boost (step deck at tt, CI run at 1f51f53), which code changes see. The
// model bench passes in the boosted slew of the wake-up, 2.4 times faster.
// The output switch passes ground, so the follower drives vout from the
// release and the step deck's fit of the hold (-0.74 ns) is taken as none.
// The trim step is the slope of the line through the trim deck's 64 levels.
module ondac_model #(
  parameter real GAIN_ERR      = -0.0479,
  parameter real OFFSET_V      = 4.712e-3,
  parameter real TRIM_STEP_V   = 0.691e-3,
  parameter real SLEW_V_PER_NS = 0.0137,
  parameter real TAU_NS        = 12.0,
  parameter real DELAY_NS      = 0.0,
  parameter real STEP_NS       = 0.05
) (
  input  real        vref_hi,
  input  real        vref_lo,
  input  real        ibias,
  input  logic [5:0] d,
  input  logic [5:0] trim,
  input  logic       pd,
  input  logic       clk,
  output real        vout,
  output logic       ready
);

  // Integration stops within 1 uV of the target and vout takes the target
  // exactly, so a settled model schedules no more steps.
  localparam real REST_V = 1e-6;

  logic [5:0] code;
  logic       en_bias;
  logic       en_str;
  logic       en_buf;
  logic       pull_dn;
  real        released;
  logic       held = 1'b1;

  // sequencer on the gated rail
  logic       rail_up;
  logic       seq_pd;
  logic       cell_pd;
  logic       cell_clk;
  logic [5:0] cell_d;
  logic [5:0] code_seq;
  logic       en_bias_seq;
  logic       en_str_seq;
  logic       en_buf_seq;
  logic       pull_dn_seq;
  logic       ready_seq;

  ondac_pgate gate (
    .pd          (pd),
    .clk         (clk),
    .d           (d),
    .rail_up     (rail_up),
    .seq_pd      (seq_pd),
    .cell_pd     (cell_pd),
    .cell_clk    (cell_clk),
    .cell_d      (cell_d),
    .code_seq    (code_seq),
    .en_bias_seq (en_bias_seq),
    .en_str_seq  (en_str_seq),
    .en_buf_seq  (en_buf_seq),
    .pull_dn_seq (pull_dn_seq),
    .ready_seq   (ready_seq),
    .code        (code),
    .en_bias     (en_bias),
    .en_str      (en_str),
    .en_buf      (en_buf),
    .pull_dn     (pull_dn),
    .ready       (ready)
  );

  ondac_seq seq (
    .clk     (cell_clk),
    .pd      (cell_pd),
    .d       (cell_d),
    .code    (code_seq),
    .en_bias (en_bias_seq),
    .en_str  (en_str_seq),
    .en_buf  (en_buf_seq),
    .pull_dn (pull_dn_seq),
    .ready   (ready_seq)
  );

  // ------------------------------------------------------------------------
  // Transfer
  // ------------------------------------------------------------------------

  // An unknown code, trim or pull-down gives NaN on vout, which fails every
  // comparison a testbench makes with it. Only the pull-down clears it.
  function automatic real unknown();
    return $bitstoreal(64'h7ff8_0000_0000_0000);
  endfunction

  function automatic real level(input logic [5:0] value, input logic [5:0] trim_code);
    if ($isunknown(value) || $isunknown(trim_code))
      return unknown();
    return vref_lo + value * (vref_hi - vref_lo) / 64.0 * (1.0 + GAIN_ERR)
         + OFFSET_V + (trim_code - 32.0) * TRIM_STEP_V;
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
    held = 1'b1;
  end

  // ------------------------------------------------------------------------
  // Slew and pole
  // ------------------------------------------------------------------------

  real target;
  real rate;
  real next;

  always @(code, trim, vref_hi, vref_lo)
    target = level(code, trim);

  initial begin
    vout   = (pull_dn === 1'b1) ? 0.0 : unknown();
    target = level(code, trim);
    forever begin
      if (pull_dn !== 1'b0 || vout == target || vout != vout || target != target) begin
        if (pull_dn === 1'b0 && target != target)
          vout = target;
        @(pull_dn, code, trim, vref_hi, vref_lo);
        target = level(code, trim);
      end else begin
        #(STEP_NS);
        if (held)
          held = (pull_dn !== 1'b0 || $realtime - released < DELAY_NS - 1e-6);
        if (!held) begin
          rate = (target - vout) / TAU_NS;
          if (rate > SLEW_V_PER_NS)
            rate = SLEW_V_PER_NS;
          else if (rate < -SLEW_V_PER_NS)
            rate = -SLEW_V_PER_NS;
          next = vout + rate * STEP_NS;
          vout = (next - target < REST_V && target - next < REST_V) ? target : next;
        end
      end
    end
  end

endmodule
