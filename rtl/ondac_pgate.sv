// ==========================================================================
// ondac_pgate.sv    logic model of the sequencer's power gate
// ==========================================================================

`timescale 1ns / 1ps

// Slowest rail and latest reset release over the five corners, rounded up:
// the rail reaches 90 % of vdd 1.57 ns and the reset lets go 2.97 ns after
// pd falls at ss_hot (pgate bench, schematic blocks with the extracted
// string).
module ondac_pgate #(
  parameter real RAIL_NS  = 1.6,
  parameter real RESET_NS = 3.1
) (
  input  logic       pd,
  input  logic       clk,
  input  logic [5:0] d,
  output logic       rail_up,
  output logic       seq_pd,

  // sequencer's inputs as its cells on vdd_g take them
  output logic       cell_pd,
  output logic       cell_clk,
  output logic [5:0] cell_d,

  // sequencer's outputs
  input  logic [5:0] code_seq,
  input  logic       en_bias_seq,
  input  logic       en_str_seq,
  input  logic       en_buf_seq,
  input  logic       pull_dn_seq,
  input  logic       ready_seq,

  // isolated outputs
  output logic [5:0] code,
  output logic       en_bias,
  output logic       en_str,
  output logic       en_buf,
  output logic       pull_dn,
  output logic       ready
);

  if (RESET_NS <= RAIL_NS) begin : check_delays
    $error("RESET_NS must exceed RAIL_NS");
  end

  // ------------------------------------------------------------------------
  // Rail, reset hold and clock hold
  // ------------------------------------------------------------------------

  // The delays are inertial, so a pd pulse shorter than one cancels it. The
  // rail is taken as down from the rise of pd, which turns the header off
  // and the rail discharge on.
  assign #(RAIL_NS, 0)  rail_up = ~pd;
  assign #(0, RESET_NS) seq_pd  = pd;

  // Unpowered cells
  // clk reaches the sequencer directly; its own first gate ORs clk with
  // seq_pd, which is the clock hold.
  assign cell_pd  = rail_up ? seq_pd : 1'bx;
  assign cell_clk = rail_up ? clk    : 1'bx;
  assign cell_d   = rail_up ? d      : 6'bx;

  // ------------------------------------------------------------------------
  // Isolation
  // ------------------------------------------------------------------------

  assign en_bias = (rail_up ? en_bias_seq : 1'bx) & ~seq_pd;
  assign en_str  = (rail_up ? en_str_seq  : 1'bx) & ~seq_pd;
  assign en_buf  = (rail_up ? en_buf_seq  : 1'bx) & ~seq_pd;
  assign ready   = (rail_up ? ready_seq   : 1'bx) & ~seq_pd;
  assign code    = (rail_up ? code_seq    : 6'bx) & ~{6{seq_pd}};
  assign pull_dn = (rail_up ? pull_dn_seq : 1'bx) | seq_pd;

endmodule
