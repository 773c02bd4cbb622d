// ==========================================================================
// tb_steps.sv    code-to-code steps through the model
// ==========================================================================

`timescale 1ns / 1ps

module tb_steps;

  parameter real   GAIN_ERR      = -0.0479;
  parameter real   OFFSET_V      = 4.712e-3;
  parameter real   TRIM_STEP_V   = 0.691e-3;
  parameter real   SLEW_V_PER_NS = 0.0137;
  parameter real   TAU_NS        = 12.0;
  parameter real   DELAY_NS      = 0.0;
  parameter real   STEP_NS       = 0.05;
  parameter real   PHASE_NS      = 1.0;
  parameter int    STEPS         = 4032;
  parameter string CODE_FILE     = "codes.hex";

  localparam real T       = 31.25;
  localparam real VREF_LO = 0.7;
  localparam real VREF_HI = 0.9;
  localparam real BAND_V  = 1.6e-3;
  localparam int  LIMIT   = 40;

  real        vref_hi = VREF_HI;
  real        vref_lo = VREF_LO;
  real        ibias   = 20e-6;
  real        vout;
  logic       clk     = 1'b0;
  logic       pd      = 1'bx;
  logic [5:0] d;
  logic [5:0] trim    = 6'd32;
  logic       ready;

  logic [5:0] codes [STEPS + 1];

  ondac_model #(
    .GAIN_ERR      (GAIN_ERR),
    .OFFSET_V      (OFFSET_V),
    .TRIM_STEP_V   (TRIM_STEP_V),
    .SLEW_V_PER_NS (SLEW_V_PER_NS),
    .TAU_NS        (TAU_NS),
    .DELAY_NS      (DELAY_NS),
    .STEP_NS       (STEP_NS)
  ) dut (
    .vref_hi (vref_hi),
    .vref_lo (vref_lo),
    .ibias   (ibias),
    .d       (d),
    .trim    (trim),
    .pd      (pd),
    .clk     (clk),
    .vout    (vout),
    .ready   (ready)
  );

  always #(T / 2) clk = ~clk;

  function automatic real final_of(input logic [5:0] value);
    return VREF_LO + value * (VREF_HI - VREF_LO) / 64.0 * (1.0 + GAIN_ERR) + OFFSET_V;
  endfunction

  function automatic logic near(input real level, input real target, input real band);
    return level - target <= band && target - level <= band;
  endfunction

  // ------------------------------------------------------------------------
  // Settling and ready of the step under way
  // ------------------------------------------------------------------------

  real target  = 0.0;
  real entered = -1.0;
  real risen   = -1.0;
  real start   = 0.0;

  // The model holds vout between its steps, so vout is settled from the
  // step that last brought it into the band.
  always @(vout) begin
    if (vout - target > BAND_V || target - vout > BAND_V)
      entered = -1.0;
    else if (entered < 0.0)
      entered = $realtime;
  end

  always @(posedge ready)
    if (risen < 0.0)
      risen = $realtime;

  task automatic wait_settled(input string label);
    repeat (int'(LIMIT * T)) begin
      if (ready === 1'b1 && near(vout, target, 1e-12))
        return;
      #1.0;
    end
    $fatal(1, "%s: not settled and ready %0d periods after the change", label, LIMIT);
  endtask

  // ------------------------------------------------------------------------
  // Steps
  // ------------------------------------------------------------------------

  initial begin
    $readmemh(CODE_FILE, codes);
    foreach (codes[index])
      if ($isunknown(codes[index]))
        $fatal(1, "%s: entry %0d is missing", CODE_FILE, index);

    #0.05;
    pd = 1'b1;
    d  = codes[0];
    target = final_of(codes[0]);
    #(3 * T);
    pd = 1'b0;
    wait_settled("wake-up");

    for (int index = 1; index <= STEPS; index++) begin
      @(posedge clk);
      #(PHASE_NS);
      start   = $realtime;
      target  = final_of(codes[index]);
      entered = near(vout, target, BAND_V) ? start : -1.0;
      risen   = -1.0;
      d       = codes[index];
      wait_settled($sformatf("step %0d to %0d", codes[index - 1], codes[index]));
      if (entered < 0.0 || risen < 0.0)
        $fatal(1, "step %0d to %0d: no settling or ready time", codes[index - 1], codes[index]);
      $display("step %0d %0d %0.3f %0.3f", codes[index - 1], codes[index],
               entered - start, risen - start);
    end
    $finish;
  end

endmodule
