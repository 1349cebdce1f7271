`timescale 1ns / 1ps

module reset_tb;

  localparam real LinePeriod = 17360.0;
  localparam int  OutputBits = 13;
  localparam int  Pedestal = 2;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       cmp = 1'b0;
  logic       reset_window = 1'b0;
  logic       signal_window = 1'b0;
  logic [9:0] global_count;
  logic [9:0] code;
  logic       valid;
  logic       overrange;
  logic       reset_miss;

  logic [OutputBits-1:0] outputs;
  logic [OutputBits-1:0] ever_unknown = '0;
  bit                    sampling = 1'b0;
  int                    samples = 0;
  int                    seed = 4410;

  column_logic dut (
    .clk          (clk),
    .rst_n        (rst_n),
    .cmp          (cmp),
    .reset_window (reset_window),
    .signal_window(signal_window),
    .global_count (global_count),
    .code         (code),
    .valid        (valid),
    .overrange    (overrange),
    .reset_miss   (reset_miss)
  );

  global_counter counter (
    .clk          (clk),
    .signal_window(signal_window),
    .pedestal     (5'(Pedestal)),
    .count        (global_count)
  );

  assign outputs = {code, valid, overrange, reset_miss};

  initial begin
    #5.0;
    forever begin
      clk = 1'b1;
      #5.0 clk = 1'b0;
      #5.0;
    end
  end

  task automatic wait_until(input real t);
    if (t > $realtime) #(t - $realtime);
  endtask

  task automatic sample;
    for (int i = 0; i < OutputBits; i++)
      if (outputs[i] === 1'bx || outputs[i] === 1'bz) ever_unknown[i] = 1'b1;
    samples++;
  endtask

  // every falling clock edge and every output change once sampling starts
  always @(negedge clk) if (sampling) sample();
  always @(outputs) if (sampling) #0.01 sample();

  // comparator toggles at random, unrelated to the clock
  initial begin
    void'($urandom(seed));
    forever begin
      #($urandom_range(300, 9000) / 100.0);
      cmp = ~cmp;
    end
  end

  task automatic line_windows(input real t0);
    wait_until(t0 + 1650.0);
    reset_window = 1'b1;
    wait_until(t0 + 2290.0);
    reset_window = 1'b0;
    wait_until(t0 + 3500.0);
    signal_window = 1'b1;
    wait_until(t0 + 14500.0);
    signal_window = 1'b0;
  endtask

  initial begin
    // reset from power-up, released off the clock grid
    #1.0 rst_n = 1'b0;
    wait_until(95.3);
    rst_n = 1'b1;
    #0.01 sampling = 1'b1;
    sample();

    line_windows(0.0);

    // reset again inside the next signal window
    fork
      line_windows(LinePeriod);
      begin
        wait_until(LinePeriod + 8003.7);
        rst_n = 1'b0;
        #112.4 rst_n = 1'b1;
      end
    join

    line_windows(2.0 * LinePeriod);
    wait_until(3.0 * LinePeriod);

    if (samples == 0) ever_unknown = '1;
    $display("samples %0d, unknown bits %b", samples, ever_unknown);
    $display("unknown_outputs = %0d", $countones(ever_unknown));
    $finish;
  end

endmodule
