// Trim transfer of the model

`timescale 1ns / 1ps

module trim_tb;
  localparam real INPUT_CURRENT_A = 1.3e-6;   // 1 uA at gain 8, with the shunt's 0.3 uA

  logic       pd = 1'b1;
  logic       cal = 1'b0;
  logic       crst = 1'b0;
  logic       rounding = 1'b0;
  logic [5:0] trim = 6'd0;
  logic [3:0] seg = 4'b1111;
  real        photocurrent = INPUT_CURRENT_A;
  logic       cmp;
  real        output_current, input_error;

  vga_model model (
    .photocurrent, .pd, .cal, .crst, .rounding, .trim, .seg, .cmp, .output_current, .input_error
  );

`ifdef MODEL_PARAMETERS
  `include "model_parameters.svh"
`endif

  // input-node error at every code, loop closed
  int    file, best_code;
  real   errors [64];
  real   best_error, worst_step, step;
  string path;
  initial begin
    if (!$value$plusargs("out=%s", path)) path = "build/model/trim_transfer.txt";
    file = $fopen(path, "w");
    if (file == 0) $fatal(1, "trim: cannot write %s", path);
    $fdisplay(file, "# code  input_error_mv   (model at tt parameters, 1 uA at gain 8)");
    #100 pd = 1'b0;
    for (int code = 0; code < 64; code++) begin
      trim = code[5:0];
      #20000;
      errors[code] = input_error;
      $fdisplay(file, "%2d %10.5f", code, input_error * 1.0e3);
    end
    $fclose(file);

    // nearest code and the largest step
    best_code = 0;
    worst_step = 0.0;
    for (int code = 0; code < 64; code++) begin
      if ((errors[code] < 0 ? -errors[code] : errors[code]) < (errors[best_code] < 0 ? -errors[best_code] : errors[best_code]))
        best_code = code;
      if (code > 0) begin
        step = errors[code] - errors[code - 1];
        if (step > worst_step) worst_step = step;
      end
    end
    best_error = errors[best_code];
    $display("trim: code 0 %.3f mV, code 63 %.3f mV, step %.4f mV (largest %.4f), nearest code %0d at %.4f mV; in %s",
             errors[0] * 1.0e3, errors[63] * 1.0e3, (errors[63] - errors[0]) / 63.0 * 1.0e3, worst_step * 1.0e3,
             best_code, best_error * 1.0e3, path);
    $finish;
  end
endmodule
