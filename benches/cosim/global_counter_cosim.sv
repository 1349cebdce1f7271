`timescale 1ps / 1ps

module global_counter_cosim (
  input  logic [0:1] inputs,
  output logic [0:9] outputs
);

  global_counter counter (
    .clk          (inputs[0]),
    .signal_window(inputs[1]),
    .count        (outputs)
  );

endmodule
