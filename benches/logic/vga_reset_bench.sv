// Controller reset bench

`timescale 1ns / 1ps

module vga_reset_bench;

  localparam real CLOCK_PERIOD_NS = 500.0;
  localparam int  OUTPUT_BITS = 14;

  // common drive
  logic       clk = 1'b0;
  logic       pd = 1'b1;
  logic [1:0] gain = 2'b00;
  logic       cmp = 1'b0;
  logic [7:0] pattern = 8'hA5;

  // Until the first pd, one controller sees every input unknown and the other every input floating.
  logic unknown_inputs = 1'b1;

  typedef struct packed {
    logic       cal;
    logic       crst;
    logic       rounding;
    logic [5:0] trim;
    logic [3:0] seg;
    logic       ready;
  } outputs_t;

  outputs_t from_unknown;
  outputs_t from_floating;

  vga_ctrl controller_unknown (
    .clk(unknown_inputs ? 1'bx : clk), .pd(unknown_inputs ? 1'bx : pd),
    .gain(unknown_inputs ? 2'bxx : gain), .cmp(unknown_inputs ? 1'bx : cmp),
    .cal(from_unknown.cal), .crst(from_unknown.crst), .rounding(from_unknown.rounding),
    .trim(from_unknown.trim), .seg(from_unknown.seg), .ready(from_unknown.ready)
  );

  vga_ctrl controller_floating (
    .clk(unknown_inputs ? 1'bz : clk), .pd(unknown_inputs ? 1'bz : pd),
    .gain(unknown_inputs ? 2'bzz : gain), .cmp(unknown_inputs ? 1'bz : cmp),
    .cal(from_floating.cal), .crst(from_floating.crst), .rounding(from_floating.rounding),
    .trim(from_floating.trim), .seg(from_floating.seg), .ready(from_floating.ready)
  );

  int  unknown_outputs = 0;
  int  samples = 0;
  bit  watching = 1'b0;
  bit  clock_running = 1'b0;

  function automatic int unknown_count(input outputs_t value);
    int count = 0;
    for (int index = 0; index < OUTPUT_BITS; index++)
      if (value[index] !== 1'b0 && value[index] !== 1'b1) count++;
    return count;
  endfunction

  // Count the unknown output bits of both controllers.
  task automatic sample(input string label);
    int count;
    samples++;
    count = unknown_count(from_unknown) + unknown_count(from_floating);
    if (count > 0) begin
      unknown_outputs += count;
      $display("UNKNOWN at %0.4f us, %s: %0d bits (from unknown inputs %b, from floating inputs %b)",
               $realtime / 1000.0, label, count, from_unknown, from_floating);
    end
  endtask

  // clock
  always begin
    #(CLOCK_PERIOD_NS / 2.0);
    if (clock_running) clk = ~clk;
  end

  // comparator decisions from a shift register
  always @(negedge clk) begin
    pattern = {pattern[6:0], pattern[7] ^ pattern[5] ^ pattern[4] ^ pattern[3]};
    if (!pd) cmp = pattern[0];
  end

  // sample after every edge once pd has been asserted
  always @(clk) begin
    #1;
    if (watching) sample(clk ? "after a rising edge" : "after a falling edge");
  end

  // Assert pd at a phase after a rising edge, check at once, then hold it with unknown gain and cmp.
  task automatic power_down(input int edge_count, input real phase);
    string label;
    label = $sformatf("pd at %0.2f of a period after rising edge %0d", phase, edge_count);
    repeat (edge_count) @(posedge clk);
    #(phase * CLOCK_PERIOD_NS);
    pd = 1'b1;
    #0.001;
    sample({label, ", at once"});
    gain = 2'bxx;
    cmp = 1'bx;
    repeat (3) @(posedge clk);
    #1;
    sample({label, ", after three edges with unknown gain and cmp"});
  endtask

  // Release pd at a given phase with known inputs.
  task automatic release_pd(input logic [1:0] setting);
    @(posedge clk);
    #(0.4 * CLOCK_PERIOD_NS);
    gain = setting;
    cmp = pattern[0];
    pd = 1'b0;
  endtask

  initial begin
    real phases[7];
    int  wake_edges;
    phases = '{0.0, 0.001, 0.1, 0.25, 0.5, 0.75, 0.999};
    wake_edges = controller_unknown.SYNC_CYCLES + controller_unknown.WAIT_CYCLES + 12 + 1
                 + controller_unknown.SETTLE_CYCLES + 2;

    // pd from unknown and floating inputs, with the clock stopped
    $display("reset: pd from unknown and floating inputs");
    #5;
    pd = 1'b1;
    unknown_inputs = 1'b0;
    clk = 1'bx;
    gain = 2'bxx;
    cmp = 1'bx;
    #0.001;
    sample("pd from unknown inputs, at once");
    #100;
    sample("pd held, clock and inputs unknown");
    watching = 1'b1;

    // start the clock under pd
    clk = 1'b0;
    clock_running = 1'b1;
    repeat (4) @(posedge clk);
    #1;
    sample("pd held, clock running, gain and cmp unknown");

    // pd during every phase of a wake
    for (int edge_count = 1; edge_count <= wake_edges; edge_count++) begin
      $display("reset: pd after rising edge %0d of a wake", edge_count);
      foreach (phases[phase])
        begin
          release_pd(edge_count % 4);
          power_down(edge_count, phases[phase]);
        end
    end

    // pd in the ready state, long after the wake
    release_pd(2'd3);
    repeat (wake_edges + 20) @(posedge clk);
    #1;
    sample("ready");
    power_down(1, 0.3);

    $display("reset: %0d samples", samples);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

  // watchdog on simulated time
  initial begin
    #(1.0e8);
    $display("UNKNOWN: watchdog after 100000 us");
    $display("unknown_outputs = %0d", unknown_outputs + 1);
    $finish;
  end

endmodule
