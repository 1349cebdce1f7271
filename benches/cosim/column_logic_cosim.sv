`timescale 1ps / 1ps

// libvvp runs one simulation a process, so a deck gets one d_cosim instance
// that holds the global counter, two columns (a bench of one column ties
// the second comparator low) and the logic of the rest of the row, whose
// clock gates' enables set that rest's supply current. The shim moves each port as one 32-bit word,
// so no port may be wider than 32 bits. d_cosim maps its first listed node
// to the leftmost bit, so every vector runs from 0 in the listed order.
module column_logic_cosim (
  input  logic [0:11] inputs,
  output logic [0:12] first_column,
  output logic [0:12] second_column,
  output logic [0:9]  global_count,
  output logic [0:1]  rest_clocks
);

  logic power_up = 1'b1;
  logic clk;
  logic rst_n;
  logic reset_window;
  logic signal_window;
  logic [4:0] pedestal;

  // vvp starts with every input already at 0, so a reset held from time 0
  // never makes an edge. rst_n is held high for 1 ps to give the resets one.
  initial #1 power_up = 1'b0;

  assign clk           = inputs[0];
  assign rst_n         = inputs[1] | power_up;
  assign reset_window  = inputs[2];
  assign signal_window = inputs[3];
  assign pedestal      = inputs[6:10];

  // ngspice may step back in time after Icarus has run ahead, which d_cosim
  // can't undo, so the count loads on the clock edge itself here
  global_counter #(.Arrival(0.0)) counter (
    .clk          (clk),
    .signal_window(signal_window),
    .pedestal     (pedestal),
    .count        (global_count)
  );

  column_logic first (
    .clk          (clk),
    .rst_n        (rst_n),
    .cmp          (inputs[4]),
    .reset_window (reset_window),
    .signal_window(signal_window),
    .global_count (global_count),
    .code         (first_column[0:9]),
    .valid        (first_column[10]),
    .overrange    (first_column[11]),
    .reset_miss   (first_column[12])
  );

  column_logic second (
    .clk          (clk),
    .rst_n        (rst_n),
    .cmp          (inputs[5]),
    .reset_window (reset_window),
    .signal_window(signal_window),
    .global_count (global_count),
    .code         (second_column[0:9]),
    .valid        (second_column[10]),
    .overrange    (second_column[11]),
    .reset_miss   (second_column[12])
  );

  // the rest of the row, one column standing for 1279
  logic [9:0] rest_code;
  logic       rest_valid;
  logic       rest_overrange;
  logic       rest_reset_miss;

  column_logic rest (
    .clk          (clk),
    .rst_n        (rst_n),
    .cmp          (inputs[11]),
    .reset_window (reset_window),
    .signal_window(signal_window),
    .global_count (global_count),
    .code         (rest_code),
    .valid        (rest_valid),
    .overrange    (rest_overrange),
    .reset_miss   (rest_reset_miss)
  );

  // enables of the counter's and the synchroniser's clock gates
  assign rest_clocks[0] = rest.count_step;
  assign rest_clocks[1] = rest.in_window & ~rest.crossed;

endmodule
