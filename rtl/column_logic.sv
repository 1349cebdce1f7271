`timescale 1ns / 1ps

module column_logic (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       cmp,
  input  logic       reset_window,
  input  logic       signal_window,
  input  logic [9:0] global_count,
  output logic [9:0] code,
  output logic       valid,
  output logic       overrange,
  output logic       reset_miss
);

  localparam int SyncStages = 2;

  logic       in_window;
  logic       sync_clear_n;
  logic       sync_clk;
  logic       sync_first;
  logic       crossed;

  logic       state_clk;
  logic       count_clk;
  logic       flag_clk;
  logic       latch_clk;
  logic [5:0] count;
  logic       held;
  logic       running;
  logic       signal_open;

  logic       line_start;
  logic       reset_counting;
  logic       resume;
  logic       signal_counting;
  logic       window_edge;
  logic       count_step;
  logic       carry;
  logic       force_latch;
  logic       saturated;
  logic       flag_event;
  logic       early_trip;

  // synchroniser
  // The two stages are cleared whenever no window is open, so every window
  // starts with a clean pipeline and the latency is the same in both.
  assign in_window    = reset_window | signal_window;
  assign sync_clear_n = rst_n & in_window;

  clock_gate sync_gate (
    .clk      (clk),
    .enable   (in_window & ~crossed),
    .gated_clk(sync_clk)
  );

  always_ff @(posedge sync_clk or negedge sync_clear_n)
    if (!sync_clear_n) begin
      sync_first <= 1'b0;
      crossed    <= 1'b0;
    end else begin
      sync_first <= cmp;
      crossed    <= sync_first;
    end

  // line sequence
  assign line_start      = reset_window & valid;
  assign reset_counting  = reset_window & ~valid & ~held;
  assign saturated       = &count;
  assign resume          = signal_window & held & ~running & ~valid & crossed;
  assign signal_counting = signal_window & running & ~valid;
  assign window_edge     = signal_window ^ signal_open;
  assign count_step      = line_start | (reset_counting & ~crossed & ~saturated)
                         | resume | signal_counting;
  assign carry           = (resume | signal_counting) & saturated;
  assign force_latch     = ~signal_window & signal_open & ~valid;
  assign flag_event      = line_start | (reset_counting & (crossed | saturated))
                         | window_edge | resume | carry;

  // A crossing that holds the counter at the synchroniser latency was already
  // high on edge 0, before the reset ramp fell, so it is flagged as a miss.
  assign early_trip      = count == 6'(SyncStages);

  // clock gates
  // The counter and flag gates hang off the state clock, so only the state
  // and synchroniser gates load the free-running clock.
  clock_gate state_gate (
    .clk      (clk),
    .enable   (count_step | flag_event),
    .gated_clk(state_clk)
  );

  clock_gate count_gate (
    .clk      (state_clk),
    .enable   (count_step),
    .gated_clk(count_clk)
  );

  clock_gate flag_gate (
    .clk      (state_clk),
    .enable   (flag_event),
    .gated_clk(flag_clk)
  );

  // hold-and-go counter
  // Edge 0 of the reset window counts, so a new line loads 1.
  always_ff @(posedge count_clk or negedge rst_n)
    if (!rst_n)
      count <= '0;
    else if (line_start)
      count <= 6'd1;
    else
      count <= count + 6'd1;

  // line flags
  always_ff @(posedge flag_clk or negedge rst_n)
    if (!rst_n) begin
      held        <= 1'b0;
      running     <= 1'b0;
      signal_open <= 1'b0;
      valid       <= 1'b0;
      overrange   <= 1'b0;
      reset_miss  <= 1'b0;
    end else begin
      signal_open <= signal_window;
      if (line_start) begin
        held       <= 1'b0;
        running    <= 1'b0;
        valid      <= 1'b0;
        overrange  <= 1'b0;
        reset_miss <= 1'b0;
      end else if (reset_counting) begin
        held       <= 1'b1;
        reset_miss <= ~crossed | early_trip;
      end else begin
        if (resume) running <= 1'b1;
        if (carry | force_latch) valid <= 1'b1;
        if (force_latch) overrange <= 1'b1;
      end
    end

  // code latch
  // The latch is open for the high phase after the carry edge. It follows the
  // global count to the value loaded on that same edge and closes on the
  // falling clock, well before the next count.
  clock_gate latch_gate (
    .clk      (flag_clk),
    .enable   (carry | force_latch),
    .gated_clk(latch_clk)
  );

  code_latch #(.Width(10)) code_store (
    .gate (latch_clk),
    .rst_n(rst_n),
    .d    (global_count),
    .q    (code)
  );

endmodule
