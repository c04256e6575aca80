// ------------------------------------------------------------------
// vasgate_seq_cosim.sv  sequencer RTL for ngspice co-simulation
// ------------------------------------------------------------------

`timescale 1ns / 1ps

// The outputs are the flip-flops that feed the switch drivers in the gate
// netlist. The drivers themselves (buf_2, inv_1, and2_0) stay transistors
// in vasgate_cosim.spice.
module vasgate_seq_cosim (
  input  logic clk,
  input  logic rst_n,
  input  logic req,
  input  logic cont,
  output logic en_q,
  output logic reset_q,
  output logic sample_q,
  output logic valid_q
);

  logic sample_n;
  logic valid;

  vasgate_seq seq (
    .clk      (clk),
    .rst_n    (rst_n),
    .req      (req),
    .cont     (cont),
    .en       (en_q),
    .reset    (reset_q),
    .sample   (sample_q),
    .sample_n (sample_n),
    .valid    (valid)
  );

  // VALID is the registered flag gated by the REQ pin in an and2 cell
  assign valid_q = seq.valid_q;

endmodule
