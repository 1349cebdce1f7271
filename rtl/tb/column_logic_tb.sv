`timescale 1ns / 1ps

module column_logic_tb;

  localparam real LinePeriod = 17360.0;
  localparam real ResetOpen = 1650.0;
  localparam real ResetClose = 2290.0;
  localparam real RampRestore = 2300.0;
  localparam real SignalOpen = 3500.0;
  localparam real SignalClose = 14500.0;
  localparam real RampIdle = 14550.0;
  localparam real EarlyArrival = 0.5;
  localparam real LateArrival = 3.0;
  localparam int  ResetEdges = 64;
  localparam int  SignalEdges = 1100;
  localparam int  SyncStages = 2;
  localparam int  NoCode = -9999;
  localparam real MinValidDelay = 0.1;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       cmp = 1'b0;
  logic       reset_window = 1'b0;
  logic       signal_window = 1'b0;
  logic [9:0] global_count;
  logic [9:0] early_count;
  logic [9:0] late_count;
  bit         late_arrival = 1'b0;
  int         pedestal = 2;
  logic [9:0] code;
  logic       valid;
  logic       overrange;
  logic       reset_miss;

  int failures = 0;
  int lines_run = 0;
  int seed = 7321;

  string sdf_file = "";
  real   sample_delay = 0.0;
  real   valid_delay = 1.0e9;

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

  // routed netlist with the delays of one corner
  // Its synchroniser samples cmp sample_delay after the clk port's edge, and
  // every crossing moves by as much so that the reference model still holds.
  initial begin
    if ($value$plusargs("sdf=%s", sdf_file)) $sdf_annotate(sdf_file, dut);
    void'($value$plusargs("sample_delay=%f", sample_delay));
  end

  // count arriving at both ends of its delay range
  global_counter #(.Arrival(EarlyArrival)) early_counter (
    .clk          (clk),
    .signal_window(signal_window),
    .pedestal     (5'(pedestal)),
    .count        (early_count)
  );

  global_counter #(.Arrival(LateArrival)) late_counter (
    .clk          (clk),
    .signal_window(signal_window),
    .pedestal     (5'(pedestal)),
    .count        (late_count)
  );

  assign global_count = late_arrival ? late_count : early_count;

  // rising edges at 5 ns + k * 10 ns
  initial begin
    #5.0;
    forever begin
      clk = 1'b1;
      #5.0 clk = 1'b0;
      #5.0;
    end
  end

  // assert reset after time 0 so that the asynchronous resets see an edge
  initial begin
    #1.0 rst_n = 1'b0;
    #19.2 rst_n = 1'b1;
  end

  task automatic wait_until(input real t);
    if (t > $realtime) #(t - $realtime);
  endtask

  task automatic fail(input string line_name, input string what);
    failures++;
    $display("FAIL %0s: %0s (t %0.1f ns)", line_name, what, $realtime);
  endtask

  // reference pipeline
  // Window edges sit 5 ns + 10 ns k after the window opens. The first edge
  // that samples cmp high is k, and the logic sees it SyncStages edges later.
  function automatic int first_sample(input real crossing);
    return (crossing < 5.0) ? 0 : int'($ceil((crossing - 5.0) / 10.0));
  endfunction

  function automatic int clip(input int value, input int low, input int high);
    return value < low ? low : (value > high ? high : value);
  endfunction

  task automatic run_line(
    input string name,
    input bit    has_reset,
    input real   reset_crossing,
    input bit    has_signal,
    input real   signal_crossing,
    input int    intended,
    input bit    chatter
  );
    real t0;
    int  k_rst, k_sig, n_rst, carry_edge, latch_edge;
    int  expected_code;
    bit  early_trip, no_reset, expected_miss, expected_over;
    real latch_time, valid_time;
    logic [9:0] code_before, code_latched;

    t0 = lines_run * LinePeriod;

    k_rst = SyncStages + (has_reset ? first_sample(reset_crossing) : ResetEdges);
    early_trip = k_rst == SyncStages;
    no_reset = k_rst > ResetEdges - 1;
    expected_miss = early_trip || no_reset;
    n_rst = no_reset ? ResetEdges - 1 : k_rst;
    k_sig = SyncStages + (has_signal ? first_sample(signal_crossing) : SignalEdges);
    carry_edge = k_sig + 63 - n_rst;
    expected_over = k_sig > SignalEdges - 1 || carry_edge > SignalEdges - 1;
    latch_edge = expected_over ? SignalEdges : carry_edge;
    expected_code = expected_over ? 1023 : clip(carry_edge - (63 - pedestal), 0, 1023);
    latch_time = t0 + SignalOpen + 5.0 + 10.0 * latch_edge;

    if (intended != NoCode && clip(intended, 0, 1023) != expected_code)
      fail(name, $sformatf("case gives code %0d, meant %0d", expected_code, intended));
    if (intended != NoCode && !no_reset && !expected_over
        && k_sig - k_rst + pedestal != intended)
      fail(name, $sformatf("table gives %0d, meant %0d", k_sig - k_rst + pedestal, intended));

    fork
      begin : windows
        wait_until(t0 + ResetOpen);
        reset_window = 1'b1;
        wait_until(t0 + ResetClose);
        reset_window = 1'b0;
        wait_until(t0 + SignalOpen);
        signal_window = 1'b1;
        wait_until(t0 + SignalClose);
        signal_window = 1'b0;
      end

      begin : comparator
        // auto-zero leaves the comparator toggling near its trip point
        wait_until(t0 + 400.0);
        while ($realtime < t0 + 1400.0) begin
          #($urandom_range(1000, 4000) / 100.0);
          cmp = ~cmp;
        end
        wait_until(t0 + 1450.0);
        cmp = 1'b0;
        if (has_reset) begin
          wait_until(t0 + ResetOpen + reset_crossing + sample_delay);
          cmp = 1'b1;
          if (chatter) begin
            #25.0 cmp = 1'b0;
            #3.0 cmp = 1'b1;
          end
        end
        wait_until(t0 + RampRestore);
        cmp = 1'b0;
        if (has_signal) begin
          wait_until(t0 + SignalOpen + signal_crossing + sample_delay);
          cmp = 1'b1;
          if (chatter) begin
            #25.0 cmp = 1'b0;
            #3.0 cmp = 1'b1;
          end
        end
        wait_until(t0 + RampIdle);
        cmp = 1'b0;
      end

      begin : monitor
        wait_until(t0 + ResetOpen - 1.0);
        code_before = code;
        wait_until(t0 + ResetOpen + 9.0);
        if (valid !== 1'b0) fail(name, "valid not cleared at the line start");
        wait_until(t0 + SignalOpen - 1.0);
        if (valid !== 1'b0) fail(name, "valid set before the signal window");
        if (code !== code_before) fail(name, "code latch opened before the signal window");
        if (reset_miss !== expected_miss)
          fail(name, $sformatf("reset_miss %b, expected %b", reset_miss, expected_miss));
        if (overrange !== 1'b0) fail(name, "overrange set before the signal window");

        valid_time = -1.0;
        fork : wait_valid
          begin
            @(posedge valid);
            valid_time = $realtime;
          end
          wait_until(t0 + SignalClose + 100.0);
        join_any
        disable wait_valid;

        if (valid_time < 0.0)
          fail(name, "valid never set");
        else if (valid_time < latch_time || valid_time >= latch_time + 5.0)
          fail(name, $sformatf("valid at %0.1f ns, expected edge %0d at %0.1f ns",
                               valid_time, latch_edge, latch_time));
        else if (valid_time - latch_time < valid_delay)
          valid_delay = valid_time - latch_time;
        #6.0 code_latched = code;

        wait_until(t0 + LinePeriod - 400.0);
        if (code !== 10'(expected_code))
          fail(name, $sformatf("code %0d, expected %0d", code, expected_code));
        if (code !== code_latched) fail(name, "code changed after the latch closed");
        if (valid !== 1'b1) fail(name, "valid low at the line end");
        if (overrange !== expected_over)
          fail(name, $sformatf("overrange %b, expected %b", overrange, expected_over));
        if (reset_miss !== expected_miss)
          fail(name, $sformatf("reset_miss %b at the line end, expected %b",
                               reset_miss, expected_miss));
        $display("line %0d %0s, pedestal %0d, count at %0.1f ns: k_rst %0d k_sig %0d code %0d expected %0d over %b miss %b",
                 lines_run, name, pedestal, late_arrival ? LateArrival : EarlyArrival, k_rst, k_sig,
                 code, expected_code, overrange, reset_miss);
      end
    join

    wait_until(t0 + LinePeriod);
    lines_run++;
  endtask

  // crossing that the window's edge a samples first, offset inside its cycle
  function automatic real crossing_for(input int first_sample, input real before_edge);
    return 5.0 + 10.0 * first_sample - before_edge;
  endfunction

  // signal crossing that gives a code with the reset crossing seen at k_rst
  function automatic real signal_for(input int k_rst, input int wanted, input real before_edge);
    return crossing_for(k_rst - pedestal + wanted - SyncStages, before_edge);
  endfunction

  // reset crossing seen at edge 32 unless a case moves it
  task automatic run_fixed_lines;
    real reset_crossing;
    int  k_rst;

    reset_crossing = crossing_for(30, 3.7);
    k_rst = 32;

    run_line("code -5", 1, reset_crossing, 1, signal_for(k_rst, -5, 6.1), -5, 0);
    run_line("code -2", 1, reset_crossing, 1, signal_for(k_rst, -2, 0.6), -2, 0);
    run_line("code -1", 1, reset_crossing, 1, signal_for(k_rst, -1, 9.4), -1, 1);
    run_line("code 0", 1, reset_crossing, 1, signal_for(k_rst, 0, 4.2), 0, 0);
    run_line("code 1", 1, reset_crossing, 1, signal_for(k_rst, 1, 2.9), 1, 0);
    run_line("code P", 1, reset_crossing, 1, signal_for(k_rst, pedestal, 7.3), pedestal, 1);
    run_line("code 100", 1, reset_crossing, 1, signal_for(k_rst, 100, 5.5), 100, 0);
    run_line("code 1022", 1, reset_crossing, 1, signal_for(k_rst, 1022, 1.1), 1022, 0);
    run_line("code 1023", 1, reset_crossing, 1, signal_for(k_rst, 1023, 8.8), 1023, 0);
    run_line("carry on the last edge", 1, reset_crossing, 1,
             crossing_for(1099 - 63 + k_rst - SyncStages, 2.2), NoCode, 0);
    run_line("carry after the window", 1, reset_crossing, 1,
             crossing_for(1100 - 63 + k_rst - SyncStages, 2.2), NoCode, 0);
    run_line("over-range", 1, reset_crossing, 0, 0.0, NoCode, 0);
    run_line("reset miss", 0, 0.0, 1, crossing_for(300, 4.4), NoCode, 0);
    run_line("reset miss and over-range", 0, 0.0, 0, 0.0, NoCode, 0);
    run_line("reset seen on the last edge", 1, crossing_for(61, 1.5), 1,
             signal_for(63, 40, 6.6), 40, 0);
    run_line("reset seen one edge late", 1, crossing_for(62, 1.5), 1,
             crossing_for(200, 6.6), NoCode, 0);
    run_line("reset tripped before the window", 1, -40.0, 1, signal_for(2, 33, 3.3), 33, 0);
    run_line("reset tripped before edge 0", 1, 2.5, 1, signal_for(2, 500, 4.0), 500, 1);
    run_line("reset first sampled by edge 1", 1, crossing_for(1, 9.5), 1,
             signal_for(3, pedestal + 5, 2.0), pedestal + 5, 0);
    run_line("crossings before both windows", 1, -20.0, 1, -35.0, pedestal, 0);
    run_line("deep negative code", 1, crossing_for(61, 0.9), 1, -35.0, NoCode, 1);
  endtask

  // crossings and count arrival at random
  task automatic run_random_line;
    bit  has_reset, has_signal;
    real reset_time, signal_time;

    has_reset = $urandom_range(0, 9) != 0;
    has_signal = $urandom_range(0, 9) != 0;
    reset_time = crossing_for($urandom_range(0, 66), $urandom_range(50, 950) / 100.0);
    signal_time = crossing_for($urandom_range(0, 1110), $urandom_range(50, 950) / 100.0);
    late_arrival = $urandom_range(0, 1);
    run_line("random", has_reset, reset_time, has_signal, signal_time, NoCode,
             $urandom_range(0, 1));
  endtask

  // every fixed case at both count arrivals, then random lines
  task automatic run_lines_at(input int setting);
    pedestal = setting;
    late_arrival = 1'b0;
    run_fixed_lines();
    late_arrival = 1'b1;
    run_fixed_lines();
    repeat (24) run_random_line();
  endtask

  initial begin
    int planned;

    void'($urandom(seed));
    planned = 0;

    // a pedestal of 2 and a larger one, fixed seed
    run_lines_at(2);
    run_lines_at(14);
    planned += 2 * (2 * 21 + 24);

    // pedestals across the whole range
    repeat (24) begin
      pedestal = $urandom_range(0, 31);
      run_random_line();
    end
    planned += 24;

    if (lines_run != planned) begin
      failures++;
      $display("FAIL ran %0d lines of %0d", lines_run, planned);
    end

    // A run that asked for delays and shows none has lost its annotation.
    if (sdf_file != "") begin
      $display("shortest clock to valid %0.3f ns, delays from %0s", valid_delay, sdf_file);
      if (valid_delay < MinValidDelay) begin
        failures++;
        $display("FAIL no delay annotated from %0s", sdf_file);
      end
    end
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
