// ==========================================================================
// tb_seq.sv    testbench of the ondac_seq power-up sequencer
// ==========================================================================

`timescale 1ns / 1ps

module tb_seq;

  parameter int SETTLE = 4;

  localparam real T       = 31.25;
  localparam int  READY   = 2 + SETTLE;
  localparam int  CODE_A  = 63;
  localparam int  CODE_B  = 21;
  localparam int  CODE_C  = 42;

  logic       clk = 1'b0;
  logic       pd  = 1'bx;
  logic [5:0] d   = 6'bx;
  logic       en_bias, en_str, en_buf, pull_dn, ready;

  int checks        = 0;
  int failures      = 0;
  int x_outputs     = 0;
  int gclk_edges    = 0;
  int gclk_toggles  = 0;
  int held_toggles  = 0;

`ifdef GATE
  ondac_seq dut (
`else
  ondac_seq #(.SETTLE(SETTLE)) dut (
`endif
    .clk     (clk),
    .pd      (pd),
    .d       (d),
    .en_bias (en_bias),
    .en_str  (en_str),
    .en_buf  (en_buf),
    .pull_dn (pull_dn),
    .ready   (ready)
  );

  always #(T / 2) clk = ~clk;

  // ------------------------------------------------------------------------
  // Monitors
  // ------------------------------------------------------------------------

  always @(posedge dut.gclk) gclk_edges++;
  always @(dut.gclk)         gclk_toggles++;
  always @(dut.clk_held)     held_toggles++;

  // Time zero is skipped because every net starts at x there.
  always @(en_bias, en_str, en_buf, pull_dn, ready) begin
    #0.001;
    if ($realtime > 0.01 && (^{en_bias, en_str, en_buf, pull_dn, ready}) === 1'bx) begin
      x_outputs++;
      $display("FAIL %0t: unknown output %b", $time, {en_bias, en_str, en_buf, pull_dn, ready});
    end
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

  function automatic logic [4:0] awake(input int edge_count, input int ready_edge);
    return {1'b1, 1'b1, edge_count >= 1, edge_count < 2, edge_count >= ready_edge};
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
    gclk_before = gclk_toggles;
    held_before = held_toggles;
    repeat (cycles) begin
      next_edge();
      expect_out({label, ": in pd"}, 5'b00010);
    end
    checks++;
    if (gclk_toggles != gclk_before || held_toggles != held_before) begin
      failures++;
      $display("FAIL %0t: %s: gated clock toggled %0d times and held clock %0d times in pd",
               $time, label, gclk_toggles - gclk_before, held_toggles - held_before);
    end
  endtask

  // release pd now and check every output up to a given edge
  task automatic wake(input int edges, input string label);
    pd = 1'b0;
    #0.1;
    expect_out({label, ": at release"}, awake(0, READY));
    for (int e = 1; e <= edges; e++) begin
      next_edge();
      expect_out($sformatf("%s: edge %0d", label, e), awake(e, READY));
    end
  endtask

  // no gated edge over a given number of clock cycles
  task automatic expect_gate_closed(input int cycles, input string label);
    int edges_before;
    edges_before = gclk_edges;
    repeat (cycles) begin
      next_edge();
      expect_out({label, ": ready held"}, 5'b11101);
    end
    checks++;
    if (gclk_edges != edges_before) begin
      failures++;
      $display("FAIL %0t: %s: %0d gated edges while ready", $time, label, gclk_edges - edges_before);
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
    #(T - 0.2);
    expect_out({label, ": end of pd"}, 5'b00010);
    #0.1;
    wake(READY + 1, {label, ": restart"});
  endtask

  // code change after a given edge while ready is low
  task automatic change_before_ready(input int change_edge, input int code);
    string label;
    int    ready_edge;
    label      = $sformatf("code change after edge %0d", change_edge);
    ready_edge = (change_edge + 1 + SETTLE > READY) ? change_edge + 1 + SETTLE : READY;
    hold_pd(2, {label, ": settle"});
    align(3.0);
    wake(change_edge, label);
    #4.0;
    d = 6'(code);
    for (int e = change_edge + 1; e <= ready_edge + 1; e++) begin
      next_edge();
      expect_out($sformatf("%s: edge %0d", label, e), awake(e, ready_edge));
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

    // code change while ready is low
    change_before_ready(READY - 1, CODE_B);
    change_before_ready(2, CODE_C);
    change_before_ready(1, CODE_A);

    // code change while ready is high
    hold_pd(2, "change at ready: settle");
    align(3.0);
    wake(READY, "change at ready");
    expect_gate_closed(3, "change at ready");
    @(posedge clk);
    #5.0;
    d = 6'(CODE_B);
    #0.1;
    expect_out("change at ready: at change", 5'b11100);
    edges_before = gclk_edges;
    for (int e = 1; e <= SETTLE + 2; e++) begin
      next_edge();
      expect_out($sformatf("change at ready: edge %0d", e), {4'b1110, 1'(e >= SETTLE + 2)});
    end
    checks++;
    if (gclk_edges - edges_before != SETTLE + 2) begin
      failures++;
      $display("FAIL %0t: change at ready: %0d gated edges, expected %0d",
               $time, gclk_edges - edges_before, SETTLE + 2);
    end
    expect_gate_closed(4, "change at ready: after");

    // pd while ready
    hold_pd(4, "pd while ready");

    $display("SEQ_CHECKS %0d", checks);
    $display("SEQ_X_OUTPUTS %0d", x_outputs);
    $display("SEQ_FAILURES %0d", failures + x_outputs);
    $finish;
  end

  // stop a hung run after a fixed simulated time
  initial begin
    #200000;
    $display("FAIL: simulation limit reached");
    $display("SEQ_FAILURES %0d", failures + x_outputs + 1);
    $finish;
  end

endmodule
