// ==========================================================================
// tb_seq.sv    testbench of the ondac_seq sequencer
// ==========================================================================

`timescale 1ns / 1ps

module tb_seq;

  parameter int SETTLE = 4;

  localparam real T      = 31.25;
  localparam int  READY  = 2 + SETTLE;
  localparam int  LOAD   = 3;
  localparam int  CODE_A = 63;
  localparam int  CODE_B = 21;
  localparam int  CODE_C = 42;
  localparam int  CODE_Z = 0;

  logic       clk     = 1'b0;
  logic       running = 1'b1;
  logic       pd      = 1'bx;
  logic [5:0] d       = 6'bx;
  logic [5:0] code;
  logic       en_bias, en_str, en_buf, pull_dn, ready;

  int checks       = 0;
  int failures     = 0;
  int x_outputs    = 0;
  int gclk_edges   = 0;
  int gclk_toggles = 0;
  int held_toggles = 0;

`ifdef GATE
  ondac_seq dut (
`else
  ondac_seq #(.SETTLE(SETTLE)) dut (
`endif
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

  // The clock keeps its grid while stopped, so a stop never makes a short
  // phase.
  always begin
    #(T / 2);
    if (running)
      clk = ~clk;
  end

  // ------------------------------------------------------------------------
  // Monitors
  // ------------------------------------------------------------------------

  always @(posedge dut.gclk) gclk_edges++;
  always @(dut.gclk)         gclk_toggles++;
  always @(dut.clk_held)     held_toggles++;

  // Time zero is skipped because every net starts at x there.
  always @(en_bias, en_str, en_buf, pull_dn, ready, code) begin
    #0.001;
    if ($realtime > 0.01 && (^{en_bias, en_str, en_buf, pull_dn, ready, code}) === 1'bx) begin
      x_outputs++;
      $display("FAIL %0t: unknown output %b %b", $time,
               {en_bias, en_str, en_buf, pull_dn, ready}, code);
    end
  end

  // d on the last two rising clock edges
  logic [5:0] d_edge [2];
  always @(posedge clk) begin
    d_edge[1] = d_edge[0];
    d_edge[0] = d;
  end

  // Rules that hold in every case once the outputs have settled: the code
  // never moves while ready is high, a code reaches the tree only after d
  // held it on two edges one period apart, ready never rises less than
  // SETTLE gated edges after the code moved, and ready implies code == d.
  logic [5:0] last_code  = 6'bx;
  logic       last_ready = 1'bx;
  int         code_mark  = 0;

  always @(code, ready, d) begin
    #0.001;
    if (code !== last_code && pd === 1'b0 && $realtime > 0.01) begin
      checks++;
      if (last_ready !== 1'b0 || ready !== 1'b0) begin
        failures++;
        $display("FAIL %0t: code moved from %0d to %0d while ready was high",
                 $time, last_code, code);
      end
      if (pull_dn === 1'b0 && (code !== d_edge[0] || code !== d_edge[1])) begin
        failures++;
        $display("FAIL %0t: code %0d loaded, d on the last two edges %0d and %0d",
                 $time, code, d_edge[1], d_edge[0]);
      end
    end
    if (code !== last_code)
      code_mark = gclk_edges;
    if (ready === 1'b1 && last_ready !== 1'b1) begin
      checks++;
      if (gclk_edges - code_mark < SETTLE) begin
        failures++;
        $display("FAIL %0t: ready rose %0d gated edges after the code moved",
                 $time, gclk_edges - code_mark);
      end
    end
    if (ready === 1'b1 && code !== d) begin
      failures++;
      $display("FAIL %0t: ready with code %0d and d %0d", $time, code, d);
    end
    last_code  = code;
    last_ready = ready;
  end

  // ------------------------------------------------------------------------
  // Checks
  // ------------------------------------------------------------------------

  task automatic expect_out(input string label, input logic [4:0] want);
    logic [4:0] got;
    got = {en_bias, en_str, en_buf, pull_dn, ready};
    checks++;
    if (got !== want) begin
      failures++;
      $display("FAIL %0t: %s: bias str buf pull_dn ready = %b, expected %b",
               $time, label, got, want);
    end
  endtask

  task automatic expect_code(input string label, input int want);
    checks++;
    if (code !== 6'(want)) begin
      failures++;
      $display("FAIL %0t: %s: code %0d, expected %0d", $time, label, code, want);
    end
  endtask

  task automatic expect_edges(input string label, input int got, input int want);
    checks++;
    if (got != want) begin
      failures++;
      $display("FAIL %0t: %s: %0d gated edges, expected %0d", $time, label, got, want);
    end
  endtask

  function automatic logic [4:0] awake(input int edge_count, input int ready_edge);
    return {1'b1, 1'b1, edge_count >= 1, edge_count < 2, edge_count > ready_edge};
  endfunction

  task automatic next_edge;
    @(posedge clk);
    #1;
  endtask

  // move to a given time after the next rising clock edge
  task automatic align(input real phase);
    @(posedge clk);
    #(phase);
  endtask

  // pd asserted and held, clock running
  task automatic hold_pd(input int cycles, input string label);
    int gclk_before, held_before;
    pd = 1'b1;
    #0.1;
    expect_out({label, ": at pd"}, 5'b00010);
    expect_code({label, ": at pd"}, 0);
    gclk_before = gclk_toggles;
    held_before = held_toggles;
    repeat (cycles) begin
      next_edge();
      expect_out({label, ": in pd"}, 5'b00010);
      expect_code({label, ": in pd"}, 0);
    end
    checks++;
    if (gclk_toggles != gclk_before || held_toggles != held_before) begin
      failures++;
      $display("FAIL %0t: %s: gated clock toggled %0d times and held clock %0d times in pd",
               $time, label, gclk_toggles - gclk_before, held_toggles - held_before);
    end
  endtask

  // edges of a wake-up, numbered from pd release
  task automatic follow_wake(input string label, input int first, input int last);
    for (int e = first; e <= last; e++) begin
      next_edge();
      expect_out($sformatf("%s: edge %0d", label, e), awake(e, READY));
      expect_code($sformatf("%s: edge %0d", label, e), d);
    end
  endtask

  // release pd now and check every output up to a given edge
  task automatic wake(input int edges, input string label);
    pd = 1'b0;
    #0.1;
    expect_out({label, ": at release"}, awake(0, READY));
    follow_wake(label, 1, edges);
  endtask

  // no gated edge over a given number of clock cycles
  task automatic expect_gate_closed(input int cycles, input string label);
    int edges_before;
    edges_before = gclk_edges;
    repeat (cycles) begin
      next_edge();
      expect_out({label, ": ready held"}, 5'b11101);
    end
    expect_edges({label, ": while ready"}, gclk_edges - edges_before, 0);
  endtask

  // power-down, then wake at a given code until ready and the gate closes
  task automatic settle_at(input int value, input string label);
    hold_pd(2, {label, ": settle"});
    d = 6'(value);
    align(3.0);
    wake(READY, label);
    expect_gate_closed(2, label);
  endtask

  // edges after a code change, with the load and ready edges counted from
  // the edge before the change
  task automatic follow_change(input string label, input int first, input int last,
                               input int load_edge, input int ready_edge,
                               input int old_code, input int new_code);
    for (int e = first; e <= last; e++) begin
      next_edge();
      expect_out($sformatf("%s: edge %0d", label, e), {4'b1110, 1'(e > ready_edge)});
      expect_code($sformatf("%s: edge %0d", label, e), e > load_edge ? new_code : old_code);
    end
  endtask

  // pd pulse of one T that starts a given time after a rising edge
  task automatic pd_pulse(input int step, input real phase);
    string label;
    label = $sformatf("pulse after edge %0d at %0.2f ns", step, phase);
    hold_pd(2, {label, ": settle"});
    align(3.0);
    wake(step, label);
    #(step == 0 ? phase - 3.1 : phase - 1.0);
    pd = 1'b1;
    #0.1;
    expect_out({label, ": at pd"}, 5'b00010);
    expect_code({label, ": at pd"}, 0);
    #(T - 0.2);
    expect_out({label, ": end of pd"}, 5'b00010);
    expect_code({label, ": end of pd"}, 0);
    #0.1;
    wake(READY + 1, {label, ": restart"});
  endtask

  // edges after a change during a wake-up, up to the edge after ready
  task automatic follow_wake_change(input string label, input int change_edge,
                                    input int ready_edge, input int old_code,
                                    input int new_code);
    for (int e = change_edge + 1; e <= ready_edge + 1; e++) begin
      next_edge();
      expect_out($sformatf("%s: edge %0d", label, e), awake(e, ready_edge));
      expect_code($sformatf("%s: edge %0d", label, e),
                  e > change_edge + LOAD ? new_code : old_code);
    end
  endtask

  // code change after a given edge while ready is low
  task automatic change_before_ready(input int change_edge, input int value);
    string label;
    int    old_code, ready_edge;
    label      = $sformatf("code change after edge %0d", change_edge);
    ready_edge = (change_edge + LOAD + SETTLE > READY) ? change_edge + LOAD + SETTLE : READY;
    hold_pd(2, {label, ": settle"});
    old_code = d;
    align(3.0);
    wake(change_edge, label);
    #4.0;
    d = 6'(value);
    follow_wake_change(label, change_edge, ready_edge, old_code, value);
  endtask

  // code change a given time before (negative) or after the edge on which
  // ready rises after a wake-up
  task automatic change_at_ready_edge(input real offset);
    string label;
    int    change_edge, ready_edge;
    label       = $sformatf("change %0.1f ns from the ready edge", offset);
    change_edge = (offset < 0.0) ? READY - 1 : READY;
    ready_edge  = change_edge + LOAD + SETTLE;
    hold_pd(2, {label, ": settle"});
    d = 6'(CODE_A);
    align(3.0);
    wake(READY - 1, label);
    if (offset < 0.0) begin
      #(T - 1.0 + offset);
      d = 6'(CODE_Z);
      #0.1;
      expect_out({label, ": at change"}, 5'b11100);
    end else begin
      @(posedge clk);
      #(offset);
      d = 6'(CODE_Z);
      #0.1;
      expect_out({label, ": at change"}, 5'b11100);
      #(1.0 - offset - 0.1);
      expect_code({label, ": ready edge"}, CODE_A);
    end
    follow_wake_change(label, change_edge, ready_edge, CODE_A, CODE_Z);
    expect_gate_closed(2, {label, ": after"});
  endtask

  // pulse of d to another value while ready is high, from a given time after
  // a rising edge; a pulse that spans an edge restarts the count but must
  // never reach the code
  task automatic pulse_at_ready(input real start, input real width, input int value);
    string label;
    int    edges_before;
    logic  spans;
    label = $sformatf("pulse of %0.1f ns at %0.1f ns", width, start);
    spans = (start + width > T);
    settle_at(CODE_A, {label, ": settle"});
    @(posedge clk);
    edges_before = gclk_edges;
    #(start);
    d = 6'(value);
    #0.1;
    expect_out({label, ": in pulse"}, 5'b11100);
    #(width - 0.1);
    d = 6'(CODE_A);
    #0.1;
    if (!spans) begin
      expect_out({label, ": after pulse"}, 5'b11101);
      expect_gate_closed(4, {label, ": after"});
      expect_edges({label, ": no edge"}, gclk_edges - edges_before, 0);
    end else begin
      // caught on the spanned edge, armed and confirmed on the next two
      expect_out({label, ": after pulse"}, 5'b11100);
      follow_change(label, 2, LOAD + SETTLE + 1, 99, LOAD + SETTLE, CODE_A, CODE_A);
      expect_gate_closed(2, {label, ": after"});
    end
    expect_code({label, ": end"}, CODE_A);
  endtask

  // settle at CODE_A, then change to CODE_B 5 ns after an edge and wait for
  // the edge that catches it
  task automatic change_after_ready(input string label);
    settle_at(CODE_A, {label, ": settle"});
    @(posedge clk);
    #5.0;
    d = 6'(CODE_B);
    next_edge();
    expect_out({label, ": caught"}, 5'b11100);
  endtask

  // new code, then a pulse of a third value across the arming edge
  task automatic pulse_while_armed;
    string label;
    label = "pulse across the arming edge";
    change_after_ready(label);
    #(T - 6.0);
    d = 6'(CODE_C);
    #10.0;
    d = 6'(CODE_B);
    // armed with CODE_C on edge 2, refused on 3, armed again on 4, loaded on 5
    follow_change(label, 3, 5 + SETTLE + 1, 5, 5 + SETTLE, CODE_A, CODE_B);
    expect_gate_closed(2, {label, ": after"});
  endtask

  // new code withdrawn before the arming edge
  task automatic change_withdrawn;
    string label;
    label = "change withdrawn before arming";
    change_after_ready(label);
    #(T - 3.0);
    d = 6'(CODE_A);
    // armed with CODE_A on edge 2, confirmed on edge 3: the old code is
    // loaded again and the count restarts
    follow_change(label, 2, 3 + SETTLE + 1, 3, 3 + SETTLE, CODE_A, CODE_A);
    expect_gate_closed(2, {label, ": after"});
  endtask

  // clock held at a level for some cycles after a given step
  task automatic stop_clock(input int step, input logic level);
    string      label;
    logic [4:0] held_out;
    int         edges_before;
    label = $sformatf("clock held %0b after edge %0d", level, step);
    hold_pd(2, {label, ": settle"});
    d = 6'(CODE_C);
    align(3.0);
    wake(step, label);
    if (level == 1'b0)
      @(negedge clk);
    running = 1'b0;
    #1.0;
    held_out     = {en_bias, en_str, en_buf, pull_dn, ready};
    edges_before = gclk_edges;
    #(4 * T);
    expect_out({label, ": held"}, held_out);
    expect_code({label, ": held"}, step == 0 ? (level ? 0 : CODE_C) : CODE_C);
    expect_edges({label, ": held"}, gclk_edges - edges_before, 0);
    running = 1'b1;
    follow_wake(label, step + 1, READY + 1);
  endtask

  // clock held, or pd pulsed, a given number of edges after a change at ready
  task automatic break_change(input int step, input int mode);
    string label;
    int    edges_before;
    if (mode == 2)
      label = $sformatf("pd %0d edges after a change", step);
    else
      label = $sformatf("clock held %0d, %0d edges after a change", mode, step);
    settle_at(CODE_A, {label, ": settle"});
    @(posedge clk);
    #5.0;
    d = 6'(CODE_C);
    follow_change(label, 1, step, LOAD, LOAD + SETTLE, CODE_A, CODE_C);
    if (mode == 2) begin
      #4.0;
      pd = 1'b1;
      #0.1;
      expect_out({label, ": at pd"}, 5'b00010);
      expect_code({label, ": at pd"}, 0);
      #(T - 0.1);
      align(3.0);
      wake(READY + 1, {label, ": restart"});
    end else begin
      if (mode == 0)
        @(negedge clk);
      running = 1'b0;
      #1.0;
      edges_before = gclk_edges;
      #(4 * T);
      // ready waits for the low phase, so a clock stopped high on the last
      // counting edge holds it low
      expect_out({label, ": held"}, {4'b1110, 1'(step > LOAD + SETTLE ||
                                               (step == LOAD + SETTLE && mode == 0))});
      expect_code({label, ": held"}, (step > LOAD || (step == LOAD && mode == 0)) ?
                                     CODE_C : CODE_A);
      expect_edges({label, ": held"}, gclk_edges - edges_before, 0);
      running = 1'b1;
      follow_change(label, step + 1, LOAD + SETTLE + 1, LOAD, LOAD + SETTLE, CODE_A, CODE_C);
    end
  endtask

  // ------------------------------------------------------------------------
  // Stimulus
  // ------------------------------------------------------------------------

  initial begin
    int edges_before;

    // start from unknown state, pd held
    // pd leaves x shortly after time zero, as it does while vdd ramps, so the
    // RTL flops see the reset edge that the cells see as a level.
    #0.05;
    pd = 1'b1;
    #0.05;
    expect_out("start", 5'b00010);
    hold_pd(8, "start with unknown code");
    d = 6'(CODE_A);
    hold_pd(2, "start");

    // normal wake-up, pd released after and before a rising edge
    align(3.0);
    wake(READY, "wake clk high");
    expect_gate_closed(6, "wake clk high");
    hold_pd(4, "after wake clk high");
    align(T - 3.0);
    wake(READY, "wake clk low");
    expect_gate_closed(6, "wake clk low");

    // pd pulses at every step
    for (int step = 0; step <= READY + 1; step++) begin
      pd_pulse(step, 5.0);
      pd_pulse(step, 20.0);
    end

    // clock stopped at every step
    for (int step = 0; step <= READY; step++) begin
      stop_clock(step, 1'b1);
      stop_clock(step, 1'b0);
    end

    // code change while ready is low
    change_before_ready(READY - 1, CODE_B);
    change_before_ready(2, CODE_C);
    change_before_ready(1, CODE_A);

    // code change while ready is high
    settle_at(CODE_A, "change at ready");
    @(posedge clk);
    #5.0;
    d = 6'(CODE_B);
    #0.1;
    expect_out("change at ready: at change", 5'b11100);
    edges_before = gclk_edges;
    follow_change("change at ready", 1, LOAD + SETTLE, LOAD, LOAD + SETTLE, CODE_A, CODE_B);
    expect_edges("change at ready", gclk_edges - edges_before, LOAD + SETTLE);
    expect_gate_closed(4, "change at ready: after");

    // change against the edge on which ready rises
    change_at_ready_edge(-0.3);
    change_at_ready_edge(0.3);

    // pulses of d shorter than a period
    pulse_at_ready(2.0, 10.0, CODE_Z);
    pulse_at_ready(17.0, 10.0, CODE_Z);
    pulse_at_ready(25.0, 10.0, CODE_Z);
    pulse_at_ready(2.0, 30.0, CODE_Z);
    pulse_at_ready(30.9, 0.7, CODE_B);
    pulse_while_armed();
    change_withdrawn();

    // pending change interrupted
    for (int step = 1; step <= LOAD + 1; step++) begin
      break_change(step, 0);
      break_change(step, 1);
      break_change(step, 2);
    end

    // pd while ready
    hold_pd(4, "pd while ready");

    $display("SEQ_CHECKS %0d", checks);
    $display("SEQ_X_OUTPUTS %0d", x_outputs);
    $display("SEQ_FAILURES %0d", failures + x_outputs);
    $finish;
  end

  // stop a hung run after a fixed simulated time
  initial begin
    #1000000;
    $display("FAIL: simulation limit reached");
    $display("SEQ_FAILURES %0d", failures + x_outputs + 1);
    $finish;
  end

endmodule
