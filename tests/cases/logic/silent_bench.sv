// Bench that ends without a count

module silent_bench;
  initial begin
    $display("logic: started");
    $finish;
  end
endmodule
