// Bench that reports two failures

module count_bench;
  initial begin
    $display("FAIL at 1.000 us: first");
    $display("FAIL at 2.000 us: second");
    $display("failures = 2");
    $finish;
  end
endmodule
