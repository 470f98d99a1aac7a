// tolfuse sequencer reset test

`timescale 1ns/1ps

module seq_reset;

  localparam real CLOCK_NS = 100.0;
  localparam int  OUTPUTS = 15;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        start = 1'b0;
  logic [4:0]  address = 5'b10110;
  logic        data = 1'b1;
  logic [15:0] pulse_cycles = 16'd20;
  logic [7:0]  dout = 8'h5a;
  wire  [4:0]  a;
  wire         din, pgm, rd, vfy, busy, done, flag;
  wire  [2:0]  pulses;
  logic [OUTPUTS-1:0] unknown = '0;
  integer      index, count;

  tolfuse_seq sequencer (
      .clk(clk), .rst_n(rst_n), .start(start), .address(address), .data(data),
      .pulse_cycles(pulse_cycles), .dout(dout), .a(a), .din(din), .pgm(pgm), .rd(rd),
      .vfy(vfy), .busy(busy), .done(done), .flag(flag), .pulses(pulses));

  // mark every output bit that is x or z
  task automatic sample(input string when);
    logic [OUTPUTS-1:0] outputs;
    outputs = {a, din, pgm, rd, vfy, busy, done, flag, pulses};
    $display("seq_reset: %s: a %b din %b pgm %b rd %b vfy %b busy %b done %b flag %b pulses %b",
             when, a, din, pgm, rd, vfy, busy, done, flag, pulses);
    for (index = 0; index < OUTPUTS; index = index + 1)
      if (outputs[index] === 1'bx || outputs[index] === 1'bz)
        unknown[index] = 1'b1;
  endtask

  initial begin
    // Drop rst_n from a defined high level, because the RTL's flops see the reset only on
    // its falling edge. The clock stays low, so only the asynchronous reset clears them.
    #(CLOCK_NS / 10) rst_n = 1'b0;
    #(CLOCK_NS / 2);
    sample("in reset, before any clock edge");

    // release and run idle clocks with start low
    rst_n = 1'b1;
    repeat (8) begin
      #(CLOCK_NS / 2) clk = 1'b1;
      #(CLOCK_NS / 2) clk = 1'b0;
    end
    sample("after reset, eight idle clocks");

    count = 0;
    for (index = 0; index < OUTPUTS; index = index + 1)
      count = count + unknown[index];
    $display("unknown_outputs = %0d", count);
    $finish(0);
  end

endmodule
