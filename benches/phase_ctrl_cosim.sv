// phase_ctrl for the stepping bench

`timescale 1ns / 1ps

// ngspice's Icarus shim maps the instance's ports to this module's vectors, MSB first
module phase_ctrl_cosim (
    input  logic [7:0]  stimulus,
    output logic [10:0] controls
);

  phase_ctrl control (
      .clk    (stimulus[7]),
      .rst_n  (stimulus[6]),
      .phase  (stimulus[5:2]),
      .tx_mode(stimulus[1]),
      .update (stimulus[0]),
      .tx     (controls[10]),
      .inv_i  (controls[9]),
      .inv_q  (controls[8]),
      .code_i (controls[7:4]),
      .code_q (controls[3:0])
  );

endmodule
