// ==========================================================================
// tb_reset.sv    reset of the model from an unknown start
// ==========================================================================

`timescale 1ns / 1ps

module tb_reset;

  parameter int MIN_SAMPLES = 500;

  localparam real T          = 31.25;
  localparam int  READY_EDGES = 9;

  // bias, string, buffer, pull-down, ready and code in power-down
  localparam logic [10:0] POWER_DOWN = 11'b00010_000000;

  real        vref_hi = 0.9;
  real        vref_lo = 0.7;
  real        ibias   = 20e-6;
  real        vout;
  logic       clk;
  logic       running;
  logic       pd;
  logic [5:0] d;
  logic [5:0] trim    = 6'd32;
  logic       ready;

  string clock_mode;
  string data_mode;
  int    samples   = 0;
  int    x_outputs = 0;
  int    failures  = 0;
  logic  reset     = 1'b0;

  ondac_model dut (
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

  always begin
    #(T / 2);
    if (running)
      clk = ~clk;
  end

  // ------------------------------------------------------------------------
  // Unknown outputs
  // ------------------------------------------------------------------------

  wire [10:0] outputs = {dut.en_bias, dut.en_str, dut.en_buf, dut.pull_dn, ready, dut.code};

  // Each output is counted at every change of a pin, output or gate signal
  // and every quarter period, 1 ps after the change. The bits are copied to
  // a variable first, because Icarus 13 gives $isunknown of a concatenation
  // as 1. Until the reset lets go, every output must also hold its
  // power-down value.
  task automatic count_unknown();
    logic [10:0] sample;
    int          unknown;
    sample  = outputs;
    unknown = $isunknown(sample[10]) + $isunknown(sample[9]) + $isunknown(sample[8]) +
              $isunknown(sample[7]) + $isunknown(sample[6]) + $isunknown(sample[5:0]) +
              (vout != vout);
    samples++;
    if (unknown > 0) begin
      if (x_outputs < 20)
        $display("X %0.3f ns: bias str buf pull_dn ready %b, code %b, vout %f",
                 $realtime, sample[10:6], sample[5:0], vout);
      x_outputs += unknown;
    end
    if ((pd === 1'b1 || dut.rail_up !== 1'b1 || dut.seq_pd !== 1'b0) && sample !== POWER_DOWN) begin
      if (failures < 20)
        $display("FAIL %0.3f ns: isolation: pd %b rail %b seq_pd %b with outputs %b",
                 $realtime, pd, dut.rail_up, dut.seq_pd, sample);
      failures++;
    end
  endtask

  initial begin
    wait (reset);
    forever begin
      fork
        begin
          #0.001;
          count_unknown();
        end
      join_none
      fork : next_sample
        @(outputs, vout, pd, d, clk, dut.rail_up, dut.seq_pd);
        #(T / 4);
      join_any
      disable next_sample;
    end
  end

  // ------------------------------------------------------------------------
  // Sequence
  // ------------------------------------------------------------------------

  task automatic set_clock(input string mode);
    if (mode == "run") begin
      running = 1'b1;
    end else if (mode == "high") begin
      running = 1'b0;
      clk     = 1'b1;
    end else if (mode == "low") begin
      running = 1'b0;
      clk     = 1'b0;
    end else begin
      $fatal(1, "+clock=%s is not run, high or low", mode);
    end
  endtask

  task automatic wait_ready(input string label);
    int edges;
    edges = 0;
    while (ready !== 1'b1) begin
      if (edges >= READY_EDGES)
        $fatal(1, "%s: ready not high %0d edges after pd release", label, edges);
      @(posedge clk);
      #1.0;
      edges++;
    end
  endtask

  initial begin
    if (!$value$plusargs("clock=%s", clock_mode))
      $fatal(1, "no +clock=run|high|low");
    if (!$value$plusargs("data=%s", data_mode))
      $fatal(1, "no +data=x|value");
    if (data_mode != "x" && data_mode != "value")
      $fatal(1, "+data=%s is not x or value", data_mode);

    // Every flop, latch and pin starts unknown. The clock and d take their
    // start levels first, and pd stays unknown for two periods, as while vdd
    // ramps. The sequencer's reset comes with the gated rail.
    #0.1;
    clk = 1'b0;
    set_clock(clock_mode);
    if (data_mode == "value")
      d = 6'd42;
    #(2 * T);
    pd = 1'b1;
    #0.005;
    reset = 1'b1;
    #(6 * T);

    // pd held through every clock state and several codes
    set_clock("high");
    d = 6'd0;
    #(2 * T);
    set_clock("low");
    d = 6'bx;
    #(2 * T);
    set_clock("run");
    d = 6'd63;
    #(T);
    d = 6'bx;
    #(T);
    d = 6'd21;
    #(2 * T);

    // wake up, power down and wake up again
    @(posedge clk);
    #3.0;
    pd = 1'b0;
    wait_ready("first wake-up");
    #(4 * T);
    pd = 1'b1;
    #(2 * T);
    d = 6'd13;
    @(negedge clk);
    #3.0;
    pd = 1'b0;
    wait_ready("second wake-up");
    #(4 * T);

    // wake-up cut by a pd pulse of one period while the reset is held
    pd = 1'b1;
    #(2 * T);
    d = 6'd5;
    @(posedge clk);
    #3.0;
    pd = 1'b0;
    #((dut.gate.RAIL_NS + dut.gate.RESET_NS) / 2);
    pd = 1'b1;
    #(T);
    pd = 1'b0;
    wait_ready("wake-up after a pulse");
    #(4 * T);

    // wake-up with the clock as at the start, the reset let go 0.3 ns after
    // a rising edge if it runs
    pd = 1'b1;
    #(2 * T);
    d = 6'd50;
    @(posedge clk);
    #(T + 0.3 - dut.gate.RESET_NS);
    set_clock(clock_mode);
    pd = 1'b0;
    #(4 * T);
    set_clock("run");
    wait_ready("wake-up with the start clock");
    #(4 * T);

    if (samples < MIN_SAMPLES)
      $fatal(1, "only %0d samples, fewer than %0d", samples, MIN_SAMPLES);
    $display("samples = %0d", samples);
    $display("x_outputs = %0d", x_outputs);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
