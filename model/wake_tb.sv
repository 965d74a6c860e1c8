// Wake sequence of the controller and the model

`timescale 1ns / 1ps

module wake_tb;
  localparam real CLOCK_PERIOD_NS = 500.0;
  localparam real INPUT_CURRENT_A = 1.3e-6;   // 1 uA and the shunt's 0.3 uA
  localparam int  OFFSETS = 20;

  logic       clk = 1'b0;
  logic       pd = 1'b1;
  logic [1:0] gain = 2'b11;
  real        photocurrent = INPUT_CURRENT_A;
  logic       cmp, cal, crst, rounding, ready;
  logic [5:0] trim;
  logic [3:0] seg;
  real        output_current, input_error;

  // pre-trim offsets, V
  real offsets [OFFSETS];

  vga_ctrl controller (
    .clk, .pd, .gain, .cmp, .cal, .crst, .rounding, .trim, .seg, .ready
  );

  vga_model model (
    .photocurrent, .pd, .cal, .crst, .rounding, .trim, .seg, .cmp, .output_current, .input_error
  );

  // draw the offsets, fixed seed, 1.5 mV sigma
  initial begin
    int seed;
    seed = 20260101;
    for (int index = 0; index < OFFSETS; index++)
      offsets[index] = $dist_normal(seed, 0, 1500) * 1.0e-6;
  end

  always #(CLOCK_PERIOD_NS / 2.0) clk = ~clk;

  // run
  real   release_ns, ready_ns, exit_ns, final_current, worst_residual, worst_wake;
  int    failures, found, nearest, file;
  string path;
  initial begin
    if (!$value$plusargs("out=%s", path)) path = "build/model/wake_offsets.txt";
    file = $fopen(path, "w");
    if (file == 0) $fatal(1, "wake: cannot write %s", path);
    $fdisplay(file, "# offset_mv  code  nearest  residual_mv  ready_us  settled_us   (controller and model at tt parameters)");
    failures = 0;
    worst_residual = 0.0;
    worst_wake = 0.0;
    #1;
    for (int index = 0; index < OFFSETS; index++) begin
      // power down, set the offset, release
      pd = 1'b1;
      model.pre_trim_offset = offsets[index];
      #(10 * CLOCK_PERIOD_NS + 3.0);
      pd = 1'b0;
      release_ns = $realtime;

      // follow the output for 30 us against its nominal value
      final_current = 8.0 * INPUT_CURRENT_A;
      exit_ns = release_ns;
      ready_ns = -1.0;
      while ($realtime < release_ns + 30000.0) begin
        #10;
        if (output_current < 0.99 * final_current || output_current > 1.01 * final_current)
          exit_ns = $realtime;
        if (ready && ready_ns < 0.0)
          ready_ns = $realtime;
      end

      // nearest code to the comparator's null, and the residual
      found = trim;
      nearest = $rtoi(31.5 - (offsets[index] + model.COMPARATOR_FLIP_ERROR_V) / model.TRIM_STEP_V + 0.5);
      if (nearest < 0) nearest = 0;
      if (nearest > 63) nearest = 63;
      $fdisplay(file, "%9.4f  %4d  %7d  %11.4f  %8.3f  %10.3f", offsets[index] * 1.0e3, found, nearest,
                input_error * 1.0e3, (ready_ns - release_ns) / 1.0e3, (exit_ns - release_ns) / 1.0e3);
      if (ready_ns < 0.0 || found != nearest || exit_ns > ready_ns) failures++;
      if ((input_error < 0 ? -input_error : input_error) > worst_residual)
        worst_residual = input_error < 0 ? -input_error : input_error;
      if ((ready_ns > exit_ns ? ready_ns : exit_ns) - release_ns > worst_wake)
        worst_wake = (ready_ns > exit_ns ? ready_ns : exit_ns) - release_ns;
    end
    $fclose(file);
    $display("wake: %0d offsets, %0d failures, worst residual %.4f mV, worst wake %.3f us; in %s",
             OFFSETS, failures, worst_residual * 1.0e3, worst_wake / 1.0e3, path);
    $display("wake_failures = %0d", failures);
    $display("wake_worst_residual_mv = %.5f", worst_residual * 1.0e3);
    $display("wake_worst_time_us = %.4f", worst_wake / 1.0e3);
    if (failures > 0) $fatal(1, "wake: %0d offsets missed the nearest code or settled after ready", failures);
    $finish;
  end
endmodule
