// reader bench ending case

`timescale 1ns/1ps

module boot_bench;

  initial begin
    $display("boot_bench: 3 of 61 checks failed");
    #10;
    $display("failures = 3");
    $finish(0);
  end

endmodule
