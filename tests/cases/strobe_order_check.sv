// strobe order check case

`timescale 1ns/1ps

module strobe_order_check;

  logic       watching = 1'b0;
  logic [4:0] a;
  logic       din, vfy, pgm, rd;

  strobe_order #(.CLOCK_NS(100.0)) order (
      .watching(watching), .a(a), .din(din), .vfy(vfy), .msel(2'b00), .pgm(pgm), .rd(rd));

  initial begin
    a = '0; din = 1'b0; vfy = 1'b0; pgm = 1'b0; rd = 1'b0;
    #10 watching = 1'b1;

    // exactly one clock before and after a pulse
    #990 a = 5'd1;
    #100 pgm = 1'b1;
    #200 pgm = 1'b0;
    #100 din = 1'b1;

    // RD 99 ns after a move
    #99 rd = 1'b1;
    #101 rd = 1'b0;

    // a move while RD is high, then 99 ns after it falls
    #200 vfy = 1'b1;
    #100 rd = 1'b1;
    #50 a = 5'd2;
    #50 rd = 1'b0;
    #99 din = 1'b0;

    // a move and a rising edge in the same time step, in both orders
    #201 a = 5'd3; rd = 1'b1;
    #100 rd = 1'b0;
    #300 pgm = 1'b1; din = 1'b1;
    #100 pgm = 1'b0;

    // a move and a falling edge in the same time step, in both orders
    #200 pgm = 1'b1;
    #200 din = 1'b0; pgm = 1'b0;
    #300 pgm = 1'b1;
    #200 pgm = 1'b0; din = 1'b1;

    // nothing is counted while the check is off
    #300 watching = 1'b0;
    a = 5'd4; rd = 1'b1;
    #100 rd = 1'b0;

    #10;
    $display("strobes %0d", order.strobes);
    $display("violations = %0d", order.violations);
    $finish(0);
  end

endmodule
