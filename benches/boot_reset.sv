// tolfuse power-up reader reset test

`timescale 1ns/1ps

module boot_reset;

  localparam real CLOCK_NS = 100.0;
  localparam int  OUTPUTS = 77;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        ready = 1'b1;
  logic [7:0]  dout = 8'h5a;
  wire  [4:0]  a;
  wire  [1:0]  msel;
  wire         din, pgm, rd, vfy, valid, blank;
  wire  [31:0] trim_word, margin_mask;
  logic [OUTPUTS-1:0] unknown = '0;
  integer      index, count;

  tolfuse_boot reader (
      .clk(clk), .rst_n(rst_n), .ready(ready), .dout(dout), .a(a), .din(din), .pgm(pgm), .rd(rd),
      .vfy(vfy), .msel(msel), .valid(valid), .trim_word(trim_word), .margin_mask(margin_mask),
      .blank(blank));

  // mark every output bit that is x or z
  task automatic sample(input string when);
    logic [OUTPUTS-1:0] outputs;
    outputs = {a, din, pgm, rd, vfy, msel, valid, trim_word, margin_mask, blank};
    $display("boot_reset: %s: a %b din %b pgm %b rd %b vfy %b msel %b valid %b trim %h margin %h blank %b",
             when, a, din, pgm, rd, vfy, msel, valid, trim_word, margin_mask, blank);
    for (index = 0; index < OUTPUTS; index = index + 1)
      if (outputs[index] === 1'bx || outputs[index] === 1'bz)
        unknown[index] = 1'b1;
  endtask

  task automatic clocks(input integer count);
    repeat (count) begin
      #(CLOCK_NS / 2) clk = 1'b1;
      #(CLOCK_NS / 2) clk = 1'b0;
    end
  endtask

  initial begin
    // Drop rst_n from a defined high level, because the RTL's flops see the reset only on
    // its falling edge. The clock stays low, so only the asynchronous reset clears them.
    #(CLOCK_NS / 10) rst_n = 1'b0;
    #(CLOCK_NS / 2);
    sample("in reset, before any clock edge");

    // release with READY high, into the first reads
    rst_n = 1'b1;
    clocks(8);
    sample("after reset, eight clocks");

    // run the pass to VALID
    clocks(60);
    sample("after a whole pass");

    count = 0;
    for (index = 0; index < OUTPUTS; index = index + 1)
      count = count + unknown[index];
    $display("unknown_outputs = %0d", count);
    $finish(0);
  end

endmodule
