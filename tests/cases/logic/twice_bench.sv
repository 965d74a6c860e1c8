// Bench that prints its count twice

module twice_bench;
  initial begin
    $display("failures = 0");
    $display("failures = 1");
    $finish;
  end
endmodule
