`timescale 1ps / 1ps

module global_counter_cosim (
  input  logic [0:6] inputs,
  output logic [0:9] outputs
);

  // ngspice may step back in time after Icarus has run ahead, which d_cosim
  // can't undo, so the count loads on the clock edge itself here
  global_counter #(.Arrival(0.0)) counter (
    .clk          (inputs[0]),
    .signal_window(inputs[1]),
    .pedestal     (inputs[2:6]),
    .count        (outputs)
  );

endmodule
