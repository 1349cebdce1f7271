`timescale 1ns / 1ps

module global_counter #(
  parameter real Arrival = 1.0
) (
  input  logic       clk,
  input  logic       signal_window,
  input  logic [4:0] pedestal,
  output logic [9:0] count
);

  localparam int Full = 1023;

  int   position;
  logic window_seen;

  // four-state, so that an undriven pedestal makes the count unknown rather
  // than shifting it by the missing bits
  integer start;

  initial begin
    count       = '0;
    position    = 0;
    window_seen = 1'b0;
  end

  // edge e of the window loads e - (63 - pedestal), clipped to 0 and full scale
  // Full scale is held for the first edge after the window so that
  // unlatched columns capture it, and the count is 0 again from the next.
  // Each load reaches the columns Arrival ns after its clock edge, anywhere
  // from 0.5 ns to 3.0 ns on the chip.
  always @(posedge clk) begin
    if (signal_window) begin
      position = window_seen ? position + 1 : 0;
      start = 63 - pedestal;
      if (position < start)
        count <= #(Arrival) '0;
      else if (position - start > Full)
        count <= #(Arrival) 10'(Full);
      else
        count <= #(Arrival) 10'(position - start);
    end else if (!window_seen) begin
      count <= #(Arrival) '0;
    end
    window_seen <= signal_window;
  end

endmodule
