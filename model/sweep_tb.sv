// Gain and pole of the model over four decades of input

`timescale 1ns / 1ps

module sweep_tb;
  localparam real FULL_SCALE_A = 80.0e-6;
  localparam int  POINTS_PER_DECADE = 5;
  localparam int  DECADES = 4;

  logic       pd = 1'b1;
  logic       cal = 1'b0;
  logic       crst = 1'b0;
  logic       rounding = 1'b0;
  logic [5:0] trim = 6'd32;
  logic [3:0] seg = 4'b0001;
  real        photocurrent = 1.0e-6;
  logic       cmp;
  real        output_current, input_error;

  vga_model model (
    .photocurrent, .pd, .cal, .crst, .rounding, .trim, .seg, .cmp, .output_current, .input_error
  );

`ifdef MODEL_PARAMETERS
  `include "model_parameters.svh"
`endif

  // The time step follows the slowest pole, a few hundred hertz at a nanoampere.
  defparam model.TIME_STEP_S = 20.0e-9;

  // Wait a time constant at a time until the output moves by less than 1 ppm; a limit of
  // 1000 leaves the record unfinished.
  task automatic settle;
    real previous, time_constant_ns;
    for (int check = 0; check < 1000; check++) begin
      previous = output_current;
      time_constant_ns = model.closed_loop_pole_hz > 0.0
                       ? 1.0e9 / (2.0 * 3.14159265 * model.closed_loop_pole_hz) : 1000.0;
      #(time_constant_ns > 100.0 ? time_constant_ns : 100.0);
      if (output_current > 0.0 && (output_current - previous) < 1.0e-6 * output_current
          && (previous - output_current) < 1.0e-6 * output_current)
        return;
    end
    $fatal(1, "sweep: output not settled at %.6f uA", photocurrent * 1.0e6);
  endtask

  // each setting from full scale down four decades
  int    file, gain, points;
  real   gain_value, worst_error, lowest_pole, highest_pole, error;
  string path;
  initial begin
    if (!$value$plusargs("out=%s", path)) path = "build/model/gain_sweep.txt";
    file = $fopen(path, "w");
    if (file == 0) $fatal(1, "sweep: cannot write %s", path);
    $fdisplay(file, "# gain  input_ua  output_ua  gain  pole_mhz   (model at tt parameters)");
    worst_error = 0.0;
    lowest_pole = 1.0e12;
    highest_pole = 0.0;
    points = 0;
    #100 pd = 1'b0;
    for (int setting = 0; setting < 4; setting++) begin
      gain = 1 << setting;
      seg = 4'((1 << (setting + 1)) - 1);
      for (int point = 0; point <= DECADES * POINTS_PER_DECADE; point++) begin
        photocurrent = FULL_SCALE_A / gain * 10.0 ** (-real'(point) / POINTS_PER_DECADE);
        settle();
        gain_value = output_current / photocurrent;
        error = 100.0 * (gain_value / gain - 1.0);
        if ((error < 0 ? -error : error) > (worst_error < 0 ? -worst_error : worst_error)) worst_error = error;
        if (model.closed_loop_pole_hz < lowest_pole) lowest_pole = model.closed_loop_pole_hz;
        if (model.closed_loop_pole_hz > highest_pole) highest_pole = model.closed_loop_pole_hz;
        $fdisplay(file, "%2d %12.6f %12.6f %10.6f %10.5f", gain, photocurrent * 1.0e6, output_current * 1.0e6,
                  gain_value, model.closed_loop_pole_hz / 1.0e6);
        points++;
      end
    end
    $fclose(file);
    $display("sweep: %0d points, worst gain error %.4f %%, closed-loop pole %.4f to %.3f MHz; in %s",
             points, worst_error, lowest_pole / 1.0e6, highest_pole / 1.0e6, path);
    $finish;
  end
endmodule
