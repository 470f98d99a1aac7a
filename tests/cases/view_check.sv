// tolfuse view check case

`timescale 1ns/1ps

module view_check;

  logic [4:0] a, late_a;
  logic       din, pgm, rd, vfy, late_din, late_pgm;
  wire  [7:0] dout, late_dout;
  integer     steps = 0;

  wire        ready, late_ready;

  // READY at time 0, so that the first read can come at 109 ns
  tolfuse #(.POWER_ON_NS(0.0)) macro (
      .A(a), .DIN(din), .PGM(pgm), .RD(rd), .VFY(vfy), .MSEL(2'b00), .DOUT(dout), .READY(ready));
  tolfuse #(.POWER_ON_NS(0.0)) late (
      .A(late_a), .DIN(late_din), .PGM(late_pgm), .RD(1'b0), .VFY(1'b0), .MSEL(2'b00), .DOUT(late_dout),
      .READY(late_ready));

  task automatic report(input string key, input string value);
    $display("%s %s", key, value);
    steps = steps + 1;
  endtask

  // inputs 100 ns before RD, DOUT 56 ns after it
  task automatic read(input string key, input logic [4:0] address, input logic data, input logic verify);
    a = address;
    din = data;
    vfy = verify;
    #100 rd = 1'b1;
    #20 rd = 1'b0;
    #36 report(key, $sformatf("%h", dout));
    #44;
  endtask

  task automatic pulse(input logic [4:0] address, input logic data, input real width);
    a = address;
    din = data;
    #100 pgm = 1'b1;
    #(width) pgm = 1'b0;
    #100;
  endtask

  initial begin
    a = '0; din = 1'b0; pgm = 1'b0; rd = 1'b0; vfy = 1'b0;
    late_a = '0; late_din = 1'b1;
    #10;
    macro.set_link(3, 0, 150.0, 3000.0, 5.0, 1000.0);
    macro.set_link(4, 1, 150.0, 50000.0, 5.0, 3000.0);
    macro.set_link(5, 0, 150.0, 50000.0, 12.0, 1000.0);
    macro.set_link(6, 0, 150.0, 50000.0, 13.0, 1000.0);
    late_pgm = 1'b1;
    report("virgin_row0", $sformatf("%h", macro.latch_offset[7:0]));

    // setup of 19 ns, then 21 ns
    #90 a = 5'd3; din = 1'b1;
    #19 rd = 1'b1;
    #20 rd = 1'b0;
    #36 report("dout_setup_19ns", $sformatf("%h", dout));
    #125 a = 5'd0;
    #21 rd = 1'b1;
    #20 rd = 1'b0;
    #34 report("dout_at_54ns", $sformatf("%h", dout));
    #2 report("dout_at_56ns", $sformatf("%h", dout));

    // hold of 19 ns, then 21 ns
    #123 rd = 1'b1;
    #19 a = 5'd1;
    #1 rd = 1'b0;
    #36 report("dout_hold_19ns", $sformatf("%h", dout));
    #144 rd = 1'b1;
    #20 rd = 1'b0;
    #1 a = 5'd2;
    #35 report("dout_hold_21ns", $sformatf("%h", dout));
    #44 report("violations_timing", $sformatf("%0d", macro.violations));

    // a link that blows at once
    pulse(5'd2, 1'b1, 2000.0);
    read("normal_after_bit2", 5'd0, 1'b0, 1'b0);
    read("verify1_after_bit2", 5'd0, 1'b1, 1'b1);
    read("verify0_after_bit2", 5'd0, 1'b0, 1'b1);

    // a link left partly blown never blows further
    pulse(5'd3, 1'b1, 2000.0);
    report("bit3_first", $sformatf("%0.1f", macro.link_ohm(3, 0)));
    pulse(5'd3, 1'b1, 2000.0);
    report("bit3_second", $sformatf("%0.1f", macro.link_ohm(3, 0)));
    read("normal_after_bit3", 5'd0, 1'b0, 1'b0);
    read("verify1_after_bit3", 5'd0, 1'b1, 1'b1);

    // blow time summed over pulses
    pulse(5'd4, 1'b0, 2000.0);
    report("bit4_first", $sformatf("%0.1f", macro.link_ohm(4, 1)));
    pulse(5'd4, 1'b0, 2000.0);
    report("bit4_second", $sformatf("%0.1f", macro.link_ohm(4, 1)));
    read("verify0_after_bit4", 5'd0, 1'b0, 1'b1);

    // 12.5 mA against blow currents of 12 and 13 mA
    pulse(5'd5, 1'b1, 2000.0);
    pulse(5'd6, 1'b1, 2000.0);
    report("bit5", $sformatf("%0.1f", macro.link_ohm(5, 0)));
    report("bit6", $sformatf("%0.1f", macro.link_ohm(6, 0)));

    // two pulses of half the blow time
    pulse(5'd7, 1'b1, 500.0);
    report("bit7_first", $sformatf("%0.1f", macro.link_ohm(7, 0)));
    pulse(5'd7, 1'b1, 500.0);
    report("bit7_second", $sformatf("%0.1f", macro.link_ohm(7, 0)));

    // a read raised 2 ns after PGM falls starts once the recovery has run out
    a = 5'd9;
    din = 1'b1;
    vfy = 1'b0;
    #100 pgm = 1'b1;
    #500 pgm = 1'b0;
    #2 rd = 1'b1;
    #20 rd = 1'b0;
    #108 report("dout_held_128ns", $sformatf("%h", dout));
    #3 report("dout_held_131ns", $sformatf("%h", dout));
    #69;
    read("normal_row1", 5'd9, 1'b1, 1'b0);

    // RD while PGM is high, PGM during a read
    a = 5'd8;
    din = 1'b1;
    #100 pgm = 1'b1;
    #100 rd = 1'b1;
    #20 rd = 1'b0;
    #100 pgm = 1'b0;
    #200 rd = 1'b1;
    #10 pgm = 1'b1;
    #100 pgm = 1'b0;
    rd = 1'b0;
    #100 report("bit8", $sformatf("%0.1f", macro.link_ohm(8, 0)));
    report("ignored", $sformatf("%0d", macro.ignored));
    report("violations", $sformatf("%0d", macro.violations));
    report("pulses", $sformatf("%0d", macro.pulses));
    report("reads", $sformatf("%0d", macro.reads));

    // PGM high from power-up programs nothing until it has been low
    late_pgm = 1'b0;
    #100 late_pgm = 1'b1;
    #2000 late_pgm = 1'b0;
    #1 report("late_ignored", $sformatf("%0d", late.ignored));
    report("late_pulses", $sformatf("%0d", late.pulses));
    report("late_bit0", $sformatf("%0.1f", late.link_ohm(0, 0)));

    $display("steps = %0d", steps);
    $finish(0);
  end

endmodule
