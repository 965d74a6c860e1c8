// VGA controller cosimulation wrapper

`timescale 1ns / 1ps

module vga_ctrl_cosim (
  input  wire [4:0]  din,
  output wire [13:0] dout
);

  // Keep one vector a direction, because vlnggen reorders separate ports.
  // din  = {clk, pd, gain1, gain0, cmp}
  // dout = {ready, cal, crst, rounding, trim[5:0], seg[3:0]}
  vga_ctrl controller (
    .clk      (din[4]),
    .pd       (din[3]),
    .gain     (din[2:1]),
    .cmp      (din[0]),
    .cal      (dout[12]),
    .crst     (dout[11]),
    .rounding (dout[10]),
    .trim     (dout[9:4]),
    .seg      (dout[3:0]),
    .ready    (dout[13])
  );

endmodule
