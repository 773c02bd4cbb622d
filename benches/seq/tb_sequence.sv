// ==========================================================================
// tb_sequence.sv    self-checking sequencer bench around the model
// ==========================================================================

`timescale 1ns / 1ps

module tb_sequence;

  // Slow-corner model, each value rounded outward from the worst of the five
  // corners in the model bench with the transmission-gate output switch
  // (signoff sim at each corner): slew 12.09 V/us, pole 16.5 ns and gain
  // error -5.30 % (ss_hot), delay 0.25 ns (ss_cold) and offset +11.1 mV
  // (ff_hot).
  parameter real GAIN_ERR      = -0.054;
  parameter real OFFSET_V      = 12.0e-3;
  parameter real SLEW_V_PER_NS = 0.012;
  parameter real TAU_NS        = 17.0;
  parameter real DELAY_NS      = 1.0;
  parameter real STEP_NS       = 0.05;
  parameter int  MIN_CHECKS    = 1_000_000;

  localparam real T       = 31.25;
  localparam real VREF_LO = 0.7;
  localparam real VREF_HI = 0.9;
  localparam real BAND_V  = 1.6e-3;

  // bias, string, buffer, pull-down, ready and code in power-down
  localparam logic [10:0] POWER_DOWN = 11'b00010_000000;

  // Rising edges of a running clock by which ready must be high: the eighth
  // to reach the sequencer after pd release, the ninth after the last change
  // of d.
  localparam int WAKE_EDGES   = 8;
  localparam int CHANGE_EDGES = 9;

  real        vref_hi = VREF_HI;
  real        vref_lo = VREF_LO;
  real        ibias   = 20e-6;
  real        vout;
  logic       clk     = 1'b0;
  logic       running = 1'b1;
  logic       pd      = 1'bx;
  logic [5:0] d       = 6'bx;
  logic [5:0] trim    = 6'd32;
  logic       ready;

  int checks   = 0;
  int failures = 0;

  ondac_model #(
    .GAIN_ERR      (GAIN_ERR),
    .OFFSET_V      (OFFSET_V),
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

  // The clock keeps its grid while stopped, so a stop never makes a short
  // phase.
  always begin
    #(T / 2);
    if (running)
      clk = ~clk;
  end

  // ------------------------------------------------------------------------
  // Checks
  // ------------------------------------------------------------------------

  function automatic real final_of(input logic [5:0] value);
    return VREF_LO + value * (VREF_HI - VREF_LO) / 64.0 * (1.0 + GAIN_ERR) + OFFSET_V;
  endfunction

  task automatic fail(input string text);
    failures++;
    if (failures <= 40)
      $display("FAIL %0.3f ns: %s", $realtime, text);
  endtask

  wire [10:0] state = {dut.en_bias, dut.en_str, dut.en_buf, dut.pull_dn, ready, dut.code};
  wire [10:0] raw   = {dut.en_bias_seq, dut.en_str_seq, dut.en_buf_seq, dut.pull_dn_seq,
                       dut.ready_seq, dut.code_seq};

  // Every model step and every change of a pin, an output or the gate is
  // checked 1 ps later, after the sequencer's gates have settled. Each check
  // runs in a thread of its own so that no event is missed while one waits.
  // The outputs are copied to a variable first, because Icarus 13 gives
  // $isunknown of a concatenation as 1 whatever its bits.
  task automatic check_pins();
    real error;
    logic [11:0] snapshot;
    snapshot = {state, pd};

    // isolation
    if (pd === 1'b1 || dut.rail_up !== 1'b1 || dut.seq_pd !== 1'b0) begin
      checks++;
      if (state !== POWER_DOWN) begin
        fail($sformatf("isolation: pd %b rail %b seq_pd %b with outputs %b", pd, dut.rail_up,
                       dut.seq_pd, state));
        return;
      end
    end

    checks++;
    if ($isunknown(snapshot) || (pd === 1'b0 && $isunknown(d)) || vout != vout) begin
      fail($sformatf("unknown value: pd %b d %b outputs %b vout %f", pd, d, state, vout));
      return;
    end
    if (pd) begin
      checks++;
      if (ready !== 1'b0 || vout != 0.0)
        fail($sformatf("power-down with ready %b and vout %0.6f V", ready, vout));
    end
    if (ready) begin
      error = vout - final_of(d);
      if (!(error <= BAND_V && -error <= BAND_V))
        fail($sformatf("ready with vout %0.6f V, %0.3f mV from the final value of code %0d on d",
                       vout, error * 1e3, d));
    end
  endtask

  initial begin
    wait (pd === 1'b1);
    forever begin
      @(vout, state, d, pd, clk, dut.rail_up, dut.seq_pd);
      fork
        begin
          #0.001;
          check_pins();
        end
      join_none
    end
  end

  // rising edges since pd release or the last change of d
  int quiet_edges = 0;
  int ready_edges = WAKE_EDGES;

  always @(pd) begin
    quiet_edges = 0;
    ready_edges = WAKE_EDGES;
  end

  always @(d) begin
    quiet_edges = 0;
    ready_edges = CHANGE_EDGES;
  end

  // Edges count from the first that reaches the sequencer after its reset.
  always @(posedge clk) begin
    if (pd === 1'b0 && dut.seq_pd === 1'b0) begin
      quiet_edges++;
      if (quiet_edges >= ready_edges) begin
        checks++;
        if (ready !== 1'b1)
          fail($sformatf("ready low %0d edges after pd release or a change of d", quiet_edges));
      end
    end
  end

  // ------------------------------------------------------------------------
  // Reset hold and clock hold
  // ------------------------------------------------------------------------

  // From the rail coming up to the fall of seq_pd, neither the sequencer's
  // own outputs nor its gated clock may move. A move is timed only while
  // seq_pd is high, because the moves that its fall causes come in the same
  // time step.
  real         rail_rose  = 0.0;
  real         raw_moved  = 0.0;
  real         gclk_moved = 0.0;
  logic [10:0] raw_held;

  always @(posedge dut.rail_up)
    rail_rose = $realtime;

  always @(posedge pd)
    raw_held = 'x;

  always @(raw) begin
    if (dut.seq_pd === 1'b1) begin
      raw_moved = $realtime;
      raw_held  = raw;
    end
  end

  always @(dut.seq.gclk) begin
    if (dut.seq_pd === 1'b1)
      gclk_moved = $realtime;
  end

  always @(negedge dut.seq_pd) begin
    checks++;
    if (raw_held !== POWER_DOWN || raw_moved > rail_rose || gclk_moved > rail_rose)
      fail($sformatf({"reset hold: sequencer outputs %b at the release, last moved %0.3f ns ",
                      "and its gated clock %0.3f ns after the rail came up"},
                     raw_held, raw_moved - rail_rose, gclk_moved - rail_rose));
  end

  // A rising edge of the sequencer's gated clock must come
  // with one of clk, or of pd into power-down, never with the reset's
  // release. The gated clock may also take a level as the rail comes up,
  // because its clock gate powers up in an unknown state under the reset.
  real clk_rose = -1.0;
  real pd_rose  = -1.0;

  always @(posedge clk)
    clk_rose = $realtime;

  always @(posedge pd)
    pd_rose = $realtime;

  task automatic check_rise(input string name, input logic on_rail);
    real now;
    now = $realtime;
    #0.001;
    checks++;
    if (clk_rose != now && pd_rose != now && !(on_rail && rail_rose == now))
      fail($sformatf("clock hold: %s rose with neither clk nor pd", name));
  endtask

  always @(posedge dut.seq.gclk)
    fork
      check_rise("the gated clock", 1'b1);
    join_none

  // ------------------------------------------------------------------------
  // Stimulus steps
  // ------------------------------------------------------------------------

  // a given time after the next rising edge
  task automatic align(input real phase);
    @(posedge clk);
    #(phase);
  endtask

  task automatic edges(input int count);
    repeat (count) @(posedge clk);
  endtask

  task automatic wait_ready(input string label);
    repeat (int'((CHANGE_EDGES + 3) * T)) begin
      if (ready === 1'b1)
        return;
      #1.0;
    end
    fail({label, ": no ready"});
  endtask

  task automatic power_down(input int cycles);
    align(20.0);
    pd = 1'b1;
    edges(cycles);
  endtask

  // power-down, then wake at a code and wait for ready and a settled vout
  task automatic settle_at(input int value, input real phase, input string label);
    power_down(2);
    d = 6'(value);
    align(phase);
    pd = 1'b0;
    wait_ready(label);
    edges(3);
  endtask

  // clock stopped at its current level for some periods; the sequencer must
  // hold every output while vout goes on moving
  task automatic hold_clock(input int cycles, input string label);
    logic [10:0] held;
    running = 1'b0;
    #1.0;
    held = state;
    repeat (cycles * 4) begin
      #(T / 4);
      checks++;
      if (state !== held)
        fail($sformatf("%s: outputs moved from %b to %b with the clock stopped",
                       label, held, state));
    end
    running = 1'b1;
  endtask

  // ------------------------------------------------------------------------
  // Cases
  // ------------------------------------------------------------------------

  real phases [7] = '{0.3, 3.0, 10.0, 15.3, 15.9, 20.0, 30.95};
  int  codes  [3] = '{0, 32, 63};

  // pd and d start unknown for a few periods with the clock running, as
  // while vdd ramps. The sequencer's reset then comes with the gated rail.
  task automatic power_up();
    edges(3);
    #5.0;
    pd = 1'b1;
    edges(4);
    d = 6'd63;
    edges(2);
    align(3.0);
    pd = 1'b0;
    wait_ready("power-up");
    edges(4);
  endtask

  task automatic wake_phases();
    foreach (phases[index])
      foreach (codes[code_index])
        settle_at(codes[code_index], phases[index],
                  $sformatf("wake at code %0d, %0.2f ns", codes[code_index], phases[index]));
  endtask

  // pd released so that the rail comes up, or the reset lets go, 0.3 ns
  // before or after a falling or a rising edge of clk
  task automatic wake_near_edges();
    real delays [2];
    real phase;
    delays = '{dut.gate.RAIL_NS, dut.gate.RESET_NS};
    foreach (delays[which])
      for (int half = 1; half <= 2; half++)
        for (int side = -1; side <= 1; side += 2)
          foreach (codes[code_index]) begin
            phase = half * T / 2 + side * 0.3 - delays[which];
            settle_at(codes[code_index], phase,
                      $sformatf("wake at code %0d, %s %0.1f ns from a %s edge",
                                codes[code_index], which ? "reset release" : "rail up",
                                side * 0.3, half == 2 ? "rising" : "falling"));
          end
  endtask

  // pd pulse of one period a given time after pd release
  task automatic pd_pulse_at_release(input real delay);
    string label;
    label = $sformatf("pd pulse %0.2f ns after pd release", delay);
    power_down(2);
    d = 6'd63;
    align(3.0);
    pd = 1'b0;
    #(delay);
    pd = 1'b1;
    #(T);
    pd = 1'b0;
    wait_ready(label);
    edges(3);
  endtask

  // pd pulse of one period a given number of edges into a wake-up
  task automatic pd_pulse(input int step, input real phase);
    string label;
    label = $sformatf("pd pulse after wake edge %0d at %0.1f ns", step, phase);
    power_down(2);
    d = 6'd63;
    align(3.0);
    pd = 1'b0;
    if (step == 0)
      #(phase - 3.0);
    else begin
      edges(step);
      #(phase);
    end
    pd = 1'b1;
    #(T);
    pd = 1'b0;
    wait_ready(label);
    edges(3);
  endtask

  // pd pulse of one or three periods a given number of edges after a change
  task automatic pd_in_count(input int step, input int cycles);
    string label;
    label = $sformatf("pd for %0d periods after change edge %0d", cycles, step);
    settle_at(0, 3.0, {label, ": settle"});
    align(5.0);
    d = 6'd63;
    edges(step);
    #(20.0);
    pd = 1'b1;
    #(cycles * T);
    pd = 1'b0;
    wait_ready(label);
    edges(3);
  endtask

  // clock stopped high or low a given number of edges into a wake-up
  task automatic stop_in_wake(input int step, input logic level);
    string label;
    label = $sformatf("clock held %b after wake edge %0d", level, step);
    power_down(2);
    d = 6'd42;
    align(3.0);
    pd = 1'b0;
    edges(step);
    // the enables rise at the reset's release, not with the clock
    wait (dut.seq_pd === 1'b0);
    if (level == 1'b0)
      @(negedge clk);
    hold_clock(4, label);
    wait_ready(label);
    edges(3);
  endtask

  // clock stopped high or low a given number of edges after a change
  task automatic stop_in_change(input int step, input logic level);
    string label;
    label = $sformatf("clock held %b after change edge %0d", level, step);
    settle_at(63, 3.0, {label, ": settle"});
    align(5.0);
    d = 6'd0;
    edges(step);
    if (level == 1'b0)
      @(negedge clk);
    hold_clock(4, label);
    wait_ready(label);
    edges(3);
  endtask

  // clock stopped through power-down and its release
  task automatic stop_in_power_down(input logic level);
    string label;
    label = $sformatf("clock held %b through pd release", level);
    power_down(2);
    d = 6'd21;
    if (level == 1'b0)
      @(negedge clk);
    else
      @(posedge clk);
    running = 1'b0;
    #(2 * T);
    pd = 1'b0;
    #(4 * T);
    checks++;
    if (dut.pull_dn !== 1'b1 || vout != 0.0)
      fail({label, ": the pull-down let go with the clock stopped"});
    running = 1'b1;
    wait_ready(label);
    edges(3);
  endtask

  // change of d at a given time after a rising edge while ready is high
  task automatic change_at(input int from, input int to, input real phase);
    string label;
    label = $sformatf("change %0d to %0d at %0.2f ns", from, to, phase);
    if (d !== 6'(from) || ready !== 1'b1)
      settle_at(from, 3.0, {label, ": settle"});
    align(phase);
    d = 6'(to);
    wait_ready(label);
    edges(2);
  endtask

  // change of d at a given time after a given edge of a wake-up
  task automatic change_in_wake(input int step, input real phase);
    string label;
    label = $sformatf("change after wake edge %0d at %0.2f ns", step, phase);
    power_down(2);
    d = 6'd63;
    align(3.0);
    pd = 1'b0;
    edges(step);
    #(phase);
    d = 6'd5;
    wait_ready(label);
    edges(3);
  endtask

  // second change a given number of edges after a first one
  task automatic change_in_count(input int step, input real phase, input int to);
    string label;
    label = $sformatf("change to %0d after change edge %0d at %0.2f ns", to, step, phase);
    settle_at(10, 3.0, {label, ": settle"});
    align(5.0);
    d = 6'd50;
    edges(step);
    #(phase);
    d = 6'(to);
    wait_ready(label);
    edges(3);
  endtask

  // pulse of d while ready is high
  task automatic pulse_at(input real start, input real width, input int to);
    string label;
    label = $sformatf("pulse to %0d of %0.1f ns at %0.1f ns", to, width, start);
    settle_at(63, 3.0, {label, ": settle"});
    align(start);
    d = 6'(to);
    #(width);
    d = 6'd63;
    wait_ready(label);
    edges(3);
  endtask

  // change of d with the clock stopped
  task automatic change_while_stopped(input logic level);
    string label;
    label = $sformatf("change with the clock held %b", level);
    settle_at(0, 3.0, {label, ": settle"});
    if (level == 1'b0)
      @(negedge clk);
    else
      @(posedge clk);
    running = 1'b0;
    #(T);
    d = 6'd33;
    #(2 * T);
    checks++;
    if (ready !== 1'b0 || dut.code !== 6'd0)
      fail({label, ": ready or the code moved with the clock stopped"});
    running = 1'b1;
    wait_ready(label);
    edges(3);
  endtask

  // ------------------------------------------------------------------------
  // Sequence
  // ------------------------------------------------------------------------

  initial begin
    power_up();
    wake_phases();
    wake_near_edges();

    // pd pulses of one period while the rail rises, while the reset is held,
    // just after its release and at every step of the wake-up count
    pd_pulse_at_release(dut.gate.RAIL_NS / 2);
    pd_pulse_at_release((dut.gate.RAIL_NS + dut.gate.RESET_NS) / 2);
    pd_pulse_at_release(dut.gate.RESET_NS + 0.3);
    for (int step = 0; step <= WAKE_EDGES + 1; step++) begin
      pd_pulse(step, 5.0);
      pd_pulse(step, 20.0);
    end

    // pd during the count after a change
    for (int step = 0; step <= CHANGE_EDGES; step++) begin
      pd_in_count(step, 1);
      pd_in_count(step, 3);
    end

    // clock stopped in every state
    for (int step = 0; step <= WAKE_EDGES + 1; step++) begin
      stop_in_wake(step, 1'b1);
      stop_in_wake(step, 1'b0);
    end
    for (int step = 0; step <= CHANGE_EDGES; step++) begin
      stop_in_change(step, 1'b1);
      stop_in_change(step, 1'b0);
    end
    stop_in_power_down(1'b1);
    stop_in_power_down(1'b0);
    change_while_stopped(1'b1);
    change_while_stopped(1'b0);

    // changes at every phase of the clock, full scale both ways and by one
    // bit, including 0.3 ns before and after an edge
    for (int phase = 0; phase < 31; phase++) begin
      change_at(0, 63, phase + 0.3);
      change_at(63, 0, phase + 0.3);
    end
    change_at(0, 63, T - 0.3);
    change_at(63, 0, T - 0.3);
    for (int index = 0; index < 6; index++) begin
      change_at(42, 42 ^ (1 << index), T - 0.3);
      change_at(42 ^ (1 << index), 42, 0.3);
      change_at(21, 21 ^ (1 << index), 10.0);
      change_at(21 ^ (1 << index), 21, 20.0);
    end

    // changes during a wake-up and during the count of an earlier change
    for (int step = 0; step <= WAKE_EDGES + 1; step++) begin
      change_in_wake(step, 5.0);
      change_in_wake(step, T - 0.3);
    end
    for (int step = 0; step <= CHANGE_EDGES; step++) begin
      change_in_count(step, 5.0, 31);
      change_in_count(step, T - 0.3, 31);
      change_in_count(step, 5.0, 10);
    end

    // pulses between edges while ready is high, one bit and full scale
    foreach (phases[index]) begin
      if (phases[index] + 10.0 < T) begin
        pulse_at(phases[index], 10.0, 0);
        pulse_at(phases[index], 10.0, 62);
        pulse_at(phases[index], 10.0, 31);
      end
    end
    pulse_at(25.0, 10.0, 0);
    pulse_at(30.9, 0.7, 0);
    pulse_at(2.0, 30.0, 0);

    power_down(4);

    if (checks < MIN_CHECKS)
      fail($sformatf("only %0d checks ran, fewer than %0d", checks, MIN_CHECKS));
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

  // stop a hung run after a fixed simulated time
  initial begin
    #5_000_000;
    $fatal(1, "simulation limit reached");
  end

endmodule
