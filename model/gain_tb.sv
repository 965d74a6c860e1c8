// Gain at setting 8 of the model

`timescale 1ns / 1ps

module gain_tb;
  localparam real SHUNT_CURRENT_A = 0.3e-6;
  localparam real LOW_CURRENT_A = 1.0e-6;
  localparam real HIGH_CURRENT_A = 10.0e-6;
  localparam real CHECK_NS = 1000.0;
  localparam int  CHECKS = 10000;

  logic       pd = 1'b1;
  logic       cal = 1'b0;
  logic       crst = 1'b0;
  logic       rounding = 1'b0;
  logic [5:0] trim = 6'd32;
  logic [3:0] seg = 4'b1111;
  real        photocurrent = SHUNT_CURRENT_A + LOW_CURRENT_A;
  logic       cmp;
  real        output_current, input_error;

  vga_model model (
    .photocurrent, .pd, .cal, .crst, .rounding, .trim, .seg, .cmp, .output_current, .input_error
  );

`ifdef MODEL_PARAMETERS
  `include "model_parameters.svh"
`endif

  // Wait until the output moves by less than 1 ppm in a microsecond. A model that has not
  // settled in 10 ms stops the bench with no figure.
  task automatic settle;
    real previous;
    for (int check = 0; check < CHECKS; check++) begin
      previous = output_current;
      #(CHECK_NS);
      if (output_current > 0.0 && (output_current - previous) < 1.0e-6 * output_current
          && (previous - output_current) < 1.0e-6 * output_current)
        return;
    end
    $fatal(1, "model: output not settled after %0d us", CHECKS);
  endtask

  // slope between 10% and 100% of full scale, as on the transistors
  real low_output, high_output, pole_hz;
  initial begin
    #100 pd = 1'b0;
    settle();
    low_output = output_current;
    $display("model: %.3f uA in, %.4f uA out", photocurrent * 1.0e6, low_output * 1.0e6);
    photocurrent = SHUNT_CURRENT_A + HIGH_CURRENT_A;
    settle();
    high_output = output_current;
    pole_hz = model.closed_loop_pole_hz;
    $display("model: %.3f uA in, %.4f uA out", photocurrent * 1.0e6, high_output * 1.0e6);
    $display("gain8_model = %.8f", (high_output - low_output) / (HIGH_CURRENT_A - LOW_CURRENT_A));
    $display("pole8_model_mhz = %.6f", pole_hz / 1.0e6);
    $finish;
  end
endmodule
