// simulator endings case

`timescale 1ns/1ps

module seq_endings;

  initial begin
    $display("seq_endings: started");
    #10;
`ifdef FATAL
    $display("failures = 0");
    $fatal(1, "seq_endings: stopped");
`elsif EARLY
    $finish(0);
`elsif SYNTAX
    this is not verilog;
`endif
    $display("failures = 2");
    $finish(0);
  end

endmodule
