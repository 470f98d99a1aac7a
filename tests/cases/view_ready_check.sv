// tolfuse view READY and margin case

`timescale 1ns/1ps

module view_ready_check;

  logic [4:0] a = '0;
  logic       din = 1'b0, pgm = 1'b0, rd = 1'b0, vfy = 1'b0;
  logic [1:0] msel = 2'b00;
  wire  [7:0] dout, other_dout;
  wire        ready, other_ready;
  integer     steps = 0;
  integer     column;
  real        verify_ohm [0:7];

  tolfuse macro (
      .A(a), .DIN(din), .PGM(pgm), .RD(rd), .VFY(vfy), .MSEL(msel), .DOUT(dout), .READY(ready));
  tolfuse #(.VIRGIN_SEED(2)) other (
      .A(5'd0), .DIN(1'b0), .PGM(1'b0), .RD(1'b0), .VFY(1'b0), .MSEL(2'b00), .DOUT(other_dout),
      .READY(other_ready));

  task automatic report(input string key, input string value);
    $display("%s %s", key, value);
    steps = steps + 1;
  endtask

  // inputs 100 ns before RD, DOUT 60 ns after it
  task automatic read(input string key, input logic [4:0] address, input logic data, input logic verify,
                      input logic [1:0] margin);
    a = address;
    din = data;
    vfy = verify;
    msel = margin;
    #100 rd = 1'b1;
    #20 rd = 1'b0;
    #40 report(key, $sformatf("%h", dout));
    #40;
  endtask

  initial begin
    // BL links of row 1 at 1 % below and above each verify threshold
    verify_ohm[0] = 0.99 * 6025.0;
    verify_ohm[1] = 1.01 * 6025.0;
    verify_ohm[2] = 0.99 * 8700.0;
    verify_ohm[3] = 1.01 * 8700.0;
    verify_ohm[4] = 0.99 * 12266.7;
    verify_ohm[5] = 1.01 * 12266.7;
    verify_ohm[6] = 0.99 * 15120.0;
    verify_ohm[7] = 1.01 * 15120.0;
    #1;
    for (column = 0; column < 8; column = column + 1)
      macro.set_link(8 + column, 0, verify_ohm[column], 50000.0, 5.0, 1000.0);
    macro.set_link(16, 0, 50000.0, 50000.0, 5.0, 1000.0);

    // power-on delay, and a read before READY
    #348 report("ready_at_349ns", $sformatf("%b", ready));
    #2 report("ready_at_351ns", $sformatf("%b", ready));
    report("virgin", $sformatf("%h", macro.latch_offset));
    report("virgin_seed2", $sformatf("%h", other.latch_offset));

    // thresholds at the four margin settings, and MSEL unknown
    read("verify_msel00", 5'b01000, 1'b1, 1'b1, 2'b00);
    read("verify_msel01", 5'b01000, 1'b1, 1'b1, 2'b01);
    read("verify_msel10", 5'b01000, 1'b1, 1'b1, 2'b10);
    read("verify_msel11", 5'b01000, 1'b1, 1'b1, 2'b11);
    read("verify_mselx", 5'b01000, 1'b1, 1'b1, 2'bx0);
    read("normal_mselx", 5'b10000, 1'b0, 1'b0, 2'bx0);

    // MSEL moved 10 ns after RD rose
    a = 5'b10000;
    vfy = 1'b0;
    msel = 2'b00;
    #100 rd = 1'b1;
    #10 msel = 2'b01;
    #10 rd = 1'b0;
    #40 report("dout_msel_hold", $sformatf("%h", dout));
    report("violations", $sformatf("%0d", macro.violations));

    // V2V lost 20 ns into a read of row 2, back 500 ns later
    #100 rd = 1'b1;
    #20 macro.set_supply(1'b0);
    #1 report("ready_after_loss", $sformatf("%b", ready));
    rd = 1'b0;
    #40 report("dout_after_loss", $sformatf("%h", dout));

    // RD and PGM while READY is low
    #100 rd = 1'b1;
    #20 rd = 1'b0;
    #40 report("dout_read_without_ready", $sformatf("%h", dout));
    #100 pgm = 1'b1;
    #100 pgm = 1'b0;
    #100 report("ignored", $sformatf("%0d", macro.ignored));

    // V2V back for 200 ns, lost again, then back for good
    macro.set_supply(1'b1);
    #200 macro.set_supply(1'b0);
    #200 report("ready_after_short_return", $sformatf("%b", ready));
    macro.set_supply(1'b1);
    #349 report("ready_349ns_after_return", $sformatf("%b", ready));
    #2 report("ready_351ns_after_return", $sformatf("%b", ready));
    #100;
    read("normal_after_return", 5'b10000, 1'b0, 1'b0, 2'b00);

    // a pulse cut short by the loss of V2V programs nothing
    a = 5'd31;
    din = 1'b1;
    #100 pgm = 1'b1;
    #500 macro.set_supply(1'b0);
    #1000 pgm = 1'b0;
    #1 report("bit31_after_cut_pulse", $sformatf("%0.1f", macro.link_ohm(31, 0)));
    report("pulses", $sformatf("%0d", macro.pulses));
    report("reads", $sformatf("%0d", macro.reads));

    $display("steps = %0d", steps);
    $finish(0);
  end

endmodule
