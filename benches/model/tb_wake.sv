// ==========================================================================
// tb_wake.sv    model wake-up on the transistor wake timeline
// ==========================================================================

`timescale 1ns / 1ps

module tb_wake;

  parameter real GAIN_ERR      = -0.0479;
  parameter real OFFSET_V      = 4.712e-3;
  parameter real TRIM_STEP_V   = 0.691e-3;
  parameter real SLEW_V_PER_NS = 0.0137;
  parameter real TAU_NS        = 12.0;
  parameter real DELAY_NS      = 0.0;
  parameter real STEP_NS       = 0.05;
  parameter int  CODE          = 63;

  localparam real T          = 31.25;
  localparam real WAKE_NS    = 4 * T + 3.0;
  localparam real SLEEP_NS   = WAKE_NS + 800.0;
  localparam real STOP_NS    = SLEEP_NS + 120.0;
  localparam real BAND_V     = 1.6e-3;
  localparam real WINDOW_NS  = 50.0;
  localparam int  MAX_EVENTS = 1_000_000;

  real        vref_hi = 0.9;
  real        vref_lo = 0.7;
  real        ibias   = 20e-6;
  real        vout;
  logic       clk     = 1'b0;
  logic       pd      = 1'bx;
  logic [5:0] d       = 6'(CODE);
  logic [5:0] trim    = 6'd32;
  logic       ready;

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

  // ------------------------------------------------------------------------
  // Stimulus
  // ------------------------------------------------------------------------

  // The clock rises at time zero, as the pulse source of the deck does.
  initial forever begin
    clk = 1'b1;
    #(T / 2);
    clk = 1'b0;
    #(T / 2);
  end

  // pd leaves x just after time zero, so the RTL flops see the reset edge
  // that the kit's cells see as a level.
  initial begin
    #0.05;
    pd = 1'b1;
    #(WAKE_NS - 0.05);
    pd = 1'b0;
    #(SLEEP_NS - WAKE_NS);
    pd = 1'b1;
  end

  // ------------------------------------------------------------------------
  // Record
  // ------------------------------------------------------------------------

  real times  [$];
  real levels [$];
  real ready_rise = -1.0;
  real ready_fall = -1.0;

  initial begin
    #(WAKE_NS);
    times.push_back($realtime);
    levels.push_back(vout);
  end

  always @(vout) begin
    if ($realtime > WAKE_NS && $realtime < SLEEP_NS) begin
      if (times.size() >= MAX_EVENTS)
        $fatal(1, "more than %0d vout events", MAX_EVENTS);
      times.push_back($realtime);
      levels.push_back(vout);
    end
  end

  always @(ready) begin
    if ($realtime > WAKE_NS && $realtime < SLEEP_NS) begin
      if (ready === 1'b1 && ready_rise < 0.0)
        ready_rise = $realtime;
      else if (ready !== 1'b1 && ready_rise >= 0.0)
        ready_fall = $realtime;
    end
  end

  // ------------------------------------------------------------------------
  // Figures
  // ------------------------------------------------------------------------

  // The model holds vout between its steps, so its events are read as a
  // staircase.
  function automatic real window_mean(input real start, input real stop);
    real sum, left, right;
    sum = 0.0;
    for (int index = 0; index < times.size(); index++) begin
      left  = (times[index] > start) ? times[index] : start;
      right = (index + 1 < times.size() && times[index + 1] < stop) ? times[index + 1] : stop;
      if (right > left)
        sum += levels[index] * (right - left);
    end
    return sum / (stop - start);
  endfunction

  function automatic logic within_band(input real level, input real final_v);
    return level - final_v <= BAND_V && final_v - level <= BAND_V;
  endfunction

  initial begin
    real final_v, settled;
    int  last;
    int  trace;

    #(STOP_NS);

    if (times.size() < 2)
      $fatal(1, "vout never moved after pd release");
    if (ready_rise < 0.0)
      $fatal(1, "ready never rose after pd release");
    if (ready_fall >= 0.0)
      $fatal(1, "ready fell at %0.3f ns before pd rose", ready_fall);

    final_v = window_mean(SLEEP_NS - WINDOW_NS, SLEEP_NS);

    last = -1;
    for (int index = 0; index < times.size(); index++)
      if (!within_band(levels[index], final_v))
        last = index;

    if (last == times.size() - 1)
      $fatal(1, "vout at %0.6f V is not within %0.1f mV of %0.6f V when pd rises",
             levels[last], BAND_V * 1e3, final_v);
    settled = (last < 0) ? WAKE_NS : times[last + 1];

    $display("final_v = %0.6f", final_v);
    $display("settle_ns = %0.3f", settled - WAKE_NS);
    $display("ready_ns = %0.3f", ready_rise - WAKE_NS);

    // Trace for the datasheet's wake-up plot, time from pd release
    trace = $fopen("model_wake.dat", "w");
    $fdisplay(trace, "time_ns vout");
    for (int index = 0; index < times.size(); index++)
      $fdisplay(trace, "%0.3f %0.6f", times[index] - WAKE_NS, levels[index]);
    $fclose(trace);
    $finish;
  end

endmodule
