// Vector wrapper for ngspice's d_cosim: one input vector and one output vector.

`timescale 1us/1ns

module offset_trim_cosim (
  input  logic [5:0] inputs,
  output logic [7:0] outputs
);

  offset_trim trim (
    .clk        (inputs[0]),
    .rst_n      (inputs[1]),
    .trim_start (inputs[2]),
    .comp       (inputs[3]),
    .trim_wait  (inputs[5:4]),
    .offset_code(outputs[4:0]),
    .half_step  (outputs[5]),
    .trim_done  (outputs[6]),
    .cmp_enable (outputs[7])
  );

endmodule
