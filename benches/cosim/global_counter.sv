`timescale 1ns / 1ps

module global_counter (
  input  logic       clk,
  input  logic       signal_window,
  output logic [9:0] count
);

  localparam int Start = 62;
  localparam int Full = 1023;

  int   position;
  logic window_seen;

  initial begin
    count       = '0;
    position    = 0;
    window_seen = 1'b0;
  end

  // edge e of the window loads e - 62, clipped to 0 and full scale
  // Full scale is held for the first edge after the window so that
  // unlatched columns capture it, and the count is 0 again from the next.
  always @(posedge clk) begin
    if (signal_window) begin
      position = window_seen ? position + 1 : 0;
      if (position < Start)
        count <= '0;
      else if (position - Start > Full)
        count <= 10'(Full);
      else
        count <= 10'(position - Start);
    end else if (!window_seen) begin
      count <= '0;
    end
    window_seen <= signal_window;
  end

endmodule
