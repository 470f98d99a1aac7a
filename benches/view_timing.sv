// tolfuse view timing bench

`timescale 1ns/1ps

module view_timing;

  logic [4:0] a;
  logic       din, pgm, rd, vfy;
  wire  [7:0] dout;
  wire        ready;

  integer reads = 0;
  realtime rd_time, change_time;
  integer bit_index;

  tolfuse macro (
      .A(a), .DIN(din), .PGM(pgm), .RD(rd), .VFY(vfy), .MSEL(2'b00), .DOUT(dout), .READY(ready));

  // report the read before, from its RD edge to the last DOUT change
  task automatic report_read();
    if (change_time < rd_time)
      $display("read %0d valid none word %h", reads - 1, dout);
    else
      $display("read %0d valid %0.3f word %h", reads - 1, change_time - rd_time, dout);
  endtask

  always @(posedge rd) begin
    if (reads > 0)
      report_read();
    rd_time = $realtime;
    change_time = -1.0;
    reads = reads + 1;
  end

  always @(dout)
    change_time = $realtime;

  // RD high for 20 ns, at the deck's mid-swing times
  task automatic strobe_read(input realtime at);
    #(at - $realtime) rd = 1'b1;
    #20 rd = 1'b0;
  endtask

  initial begin
    // PGM starts low, so the view arms
    a = '0; din = 1'b0; rd = 1'b0; vfy = 1'b0;
    #1 pgm = 1'b0;

    // set the checkerboard of rows 0 and 1, as benches/view_timing.sp does
    for (bit_index = 0; bit_index < 16; bit_index = bit_index + 1) begin
      if ((bit_index / 8 + bit_index % 8) % 2) begin
        macro.set_link(bit_index, 0, 20000.0, 50000.0, 5.0, 1000.0);
        macro.set_link(bit_index, 1, 200.0, 50000.0, 5.0, 1000.0);
      end else begin
        macro.set_link(bit_index, 0, 120.0, 50000.0, 5.0, 1000.0);
        macro.set_link(bit_index, 1, 20000.0, 50000.0, 5.0, 1000.0);
      end
    end

    // the pulsed link never blows
    macro.set_link(0, 0, 120.0, 50000.0, 1.0e6, 1000.0);

    // plain reads every 200 ns
    strobe_read(800.5);
    #(950.5 - $realtime) a = 5'd8;
    strobe_read(1000.5);
    #(1150.5 - $realtime) vfy = 1'b1;
    strobe_read(1200.5);
    #(1350.5 - $realtime) din = 1'b1;
    strobe_read(1400.5);
    #(1550.5 - $realtime) a = 5'd0; vfy = 1'b0; din = 1'b0;
    strobe_read(1600.5);
    #(1750.5 - $realtime) a = 5'd8;
    strobe_read(1800.5);
    #(1850.5 - $realtime) a = 5'd0; din = 1'b1;

    // 600 ns pulse, then a read raised 2 ns after PGM falls
    #(2600.5 - $realtime) pgm = 1'b1;
    #600 pgm = 1'b0;
    strobe_read(3202.5);

    #(3400.0 - $realtime);
    report_read();
    $display("violations %0d ignored %0d", macro.violations, macro.ignored);
    $display("reads = %0d", reads);
    $finish(0);
  end

endmodule
