// Phase tables of jerboa-phasor for phase_ctrl.
// Generated from tables/phase_table.ngs by phasor/tables.py through 'make tables'; do not edit.
// Each entry is {inv_i, inv_q, code_i[3:0], code_q[3:0]}.

function automatic logic [9:0] tx_entry(input logic [3:0] state);
  case (state)
    4'd0: tx_entry = {1'b0, 1'b0, 4'd15, 4'd0};
    4'd1: tx_entry = {1'b0, 1'b0, 4'd11, 4'd4};
    4'd2: tx_entry = {1'b0, 1'b0, 4'd8, 4'd9};
    4'd3: tx_entry = {1'b0, 1'b0, 4'd4, 4'd14};
    4'd4: tx_entry = {1'b1, 1'b0, 4'd0, 4'd14};
    4'd5: tx_entry = {1'b1, 1'b0, 4'd4, 4'd11};
    4'd6: tx_entry = {1'b1, 1'b0, 4'd9, 4'd8};
    4'd7: tx_entry = {1'b1, 1'b0, 4'd14, 4'd4};
    4'd8: tx_entry = {1'b1, 1'b1, 4'd14, 4'd0};
    4'd9: tx_entry = {1'b1, 1'b1, 4'd11, 4'd4};
    4'd10: tx_entry = {1'b1, 1'b1, 4'd8, 4'd9};
    4'd11: tx_entry = {1'b1, 1'b1, 4'd4, 4'd14};
    4'd12: tx_entry = {1'b0, 1'b1, 4'd0, 4'd14};
    4'd13: tx_entry = {1'b0, 1'b1, 4'd4, 4'd11};
    4'd14: tx_entry = {1'b0, 1'b1, 4'd9, 4'd8};
    4'd15: tx_entry = {1'b0, 1'b1, 4'd14, 4'd4};
    default: tx_entry = 10'd0;
  endcase
endfunction

function automatic logic [9:0] rx_entry(input logic [3:0] state);
  case (state)
    4'd0: rx_entry = {1'b0, 1'b1, 4'd15, 4'd0};
    4'd1: rx_entry = {1'b0, 1'b0, 4'd11, 4'd5};
    4'd2: rx_entry = {1'b0, 1'b0, 4'd8, 4'd9};
    4'd3: rx_entry = {1'b0, 1'b0, 4'd4, 4'd14};
    4'd4: rx_entry = {1'b1, 1'b0, 4'd0, 4'd14};
    4'd5: rx_entry = {1'b1, 1'b0, 4'd5, 4'd11};
    4'd6: rx_entry = {1'b1, 1'b0, 4'd10, 4'd8};
    4'd7: rx_entry = {1'b1, 1'b0, 4'd15, 4'd4};
    4'd8: rx_entry = {1'b1, 1'b1, 4'd15, 4'd0};
    4'd9: rx_entry = {1'b1, 1'b1, 4'd12, 4'd4};
    4'd10: rx_entry = {1'b1, 1'b1, 4'd8, 4'd9};
    4'd11: rx_entry = {1'b1, 1'b1, 4'd5, 4'd15};
    4'd12: rx_entry = {1'b0, 1'b1, 4'd0, 4'd15};
    4'd13: rx_entry = {1'b0, 1'b1, 4'd4, 4'd11};
    4'd14: rx_entry = {1'b0, 1'b1, 4'd9, 4'd8};
    4'd15: rx_entry = {1'b0, 1'b1, 4'd15, 4'd4};
    default: rx_entry = 10'd0;
  endcase
endfunction
