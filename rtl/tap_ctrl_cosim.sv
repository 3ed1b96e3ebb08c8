// tap_ctrl for ngspice's d_cosim, with one input and one output vector
`timescale 1ns/1ps

module tap_ctrl_cosim (
  input  wire [4:0] pins_in,
  output wire [2:0] pins_out
);

  tap_ctrl ctrl (
    .clk      (pins_in[0]),
    .rst_n    (pins_in[1]),
    .test_en  (pins_in[2]),
    .sel      (pins_in[4:3]),
    .en_sense (pins_out[0]),
    .en_det   (pins_out[1]),
    .en_dm    (pins_out[2])
  );

endmodule
