`timescale 1ns / 1ps

module code_latch #(
  parameter int Width = 10
) (
  input  logic             gate,
  input  logic             rst_n,
  input  logic [Width-1:0] d,
  output logic [Width-1:0] q
);

`ifdef SYNTHESIS
  // kit latch with its own reset, so that the gate stays a pure clock
  for (genvar i = 0; i < Width; i++) begin : bit_latch
    sg13g2_dlhrq_1 latch (.D(d[i]), .GATE(gate), .RESET_B(rst_n), .Q(q[i]));
  end
`else
  always_latch
    if (!rst_n)
      q = '0;
    else if (gate)
      q = d;
`endif

endmodule
