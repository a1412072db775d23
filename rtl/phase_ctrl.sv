// Phase state control of jerboa-phasor

`timescale 1ns / 1ps

module phase_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [3:0] phase,
    input  logic       tx_mode,
    input  logic       update,
    output logic       tx,
    output logic       inv_i,
    output logic       inv_q,
    output logic [3:0] code_i,
    output logic [3:0] code_q
);

`include "phase_table.svh"

  logic [9:0] entry;

  // look up the requested state
  always_comb begin
    if (tx_mode) entry = tx_entry(phase);
    else entry = rx_entry(phase);
  end

  // apply it on the strobe; reset turns both branches off in receive
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      tx <= 1'b0;
      {inv_i, inv_q, code_i, code_q} <= 10'd0;
    end else if (update) begin
      tx <= tx_mode;
      {inv_i, inv_q, code_i, code_q} <= entry;
    end
  end

endmodule
