// tolfuse write-read tester

// ngspice's Icarus shim reports an error whenever the analog side steps back by more
// than one time unit after a rejected timestep, so the unit is kept longer than the
// bench's largest analog step (9 ns).
`timescale 10ns/10ns

module write_read_tester (
    input  logic [7:0] dout,
    input  logic       ready,
    input  logic       reader_readback,
    output logic [4:0] a,
    output logic       din,
    output logic       pgm,
    output logic       rd,
    output logic       vfy,
    output logic       read_supply,
    output logic [1:0] msel
);

  // 32'hC5A36E19: bit 13 is 1 (left partly blown) and bit 22 is 0 (needs a retry)
  localparam logic [31:0] PATTERN = 32'hC5A36E19;
  localparam logic [15:0] PULSE_CYCLES = 16'd20;
  localparam int SUPPLY_CLOCKS = 15;

  // the reader's 51 clocks and some room
  localparam int READER_CLOCKS = 60;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        reader_rst_n = 1'b0;
  logic        start = 1'b0;
  logic [4:0]  address = '0;
  logic        data = 1'b0;
  logic [4:0]  seq_a;
  logic        seq_din, seq_pgm, seq_rd, seq_vfy, busy, done, flag;
  logic [2:0]  pulses;
  logic [4:0]  boot_a;
  logic        boot_din, boot_pgm, boot_rd, boot_vfy, valid, blank;
  logic [1:0]  boot_msel;
  logic [31:0] trim_word, margin_mask;
  logic [4:0]  own_a = '0;
  logic        own_din = 1'b0, own_rd = 1'b0, own_vfy = 1'b0, own = 1'b0;
  logic        reader_on = 1'b0;
  logic        supply_low = 1'b0;
  integer      log, row, mode, index;

  always #5 clk = ~clk;

  tolfuse_seq sequencer (
      .clk(clk), .rst_n(rst_n), .start(start), .address(address), .data(data),
      .pulse_cycles(PULSE_CYCLES), .dout(dout), .a(seq_a), .din(seq_din), .pgm(seq_pgm),
      .rd(seq_rd), .vfy(seq_vfy), .busy(busy), .done(done), .flag(flag), .pulses(pulses));

  // held in reset until the read-back, so it leaves the pins to the sequencer
  tolfuse_boot reader (
      .clk(clk), .rst_n(reader_rst_n), .ready(ready), .dout(dout), .a(boot_a), .din(boot_din),
      .pgm(boot_pgm), .rd(boot_rd), .vfy(boot_vfy), .msel(boot_msel), .valid(valid),
      .trim_word(trim_word), .margin_mask(margin_mask), .blank(blank));

  assign a    = reader_on ? boot_a : own ? own_a : seq_a;
  assign din  = reader_on ? boot_din : own ? own_din : seq_din;
  assign pgm  = reader_on ? boot_pgm : own ? 1'b0 : seq_pgm;
  assign rd   = reader_on ? boot_rd : own ? own_rd : seq_rd;
  assign vfy  = reader_on ? boot_vfy : own ? own_vfy : seq_vfy;
  assign msel = reader_on ? boot_msel : 2'b00;
  assign read_supply = supply_low;

  initial begin
    log = $fopen("write_read.txt", "w");
    $fdisplay(log, "pattern %08h", PATTERN);
    @(negedge clk);
    rst_n = 1'b1;

    // Hold the first request until 800 ns, so the sequencer sets A and DIN at 850 ns,
    // after the macro's power-on reset (500 ns at slowp_cold).
    repeat (7) @(negedge clk);

    // program and verify every bit
    for (index = 0; index < 32; index = index + 1) begin
      address = index[4:0];
      data = PATTERN[index];
      start = 1'b1;
      @(negedge clk);
      start = 1'b0;
      @(posedge done);
      @(negedge clk);
      $fdisplay(log, "bit %0d pulses %0d flag %0d", index, pulses, flag);
      $fflush(log);
    end

    // move VDD to the read supply, 1 us, and let it settle
    own = 1'b1;
    supply_low = 1'b1;
    repeat (SUPPLY_CLOCKS) @(negedge clk);

    if (reader_readback) begin
      // Hand the pins to the power-up reader at a normal read of row 0, as it leaves
      // reset, so that A, DIN and VFY do not move when it takes them.
      reader_on = 1'b1;
      reader_rst_n = 1'b1;
      fork
        wait (valid === 1'b1);
        repeat (READER_CLOCKS) @(negedge clk);
      join_any
      disable fork;
      @(negedge clk);
      if (valid === 1'b1)
        $fdisplay(log, "boot word %08h margin %08h blank %0d", trim_word, margin_mask, blank);
      else
        $fdisplay(log, "boot no valid after %0d clocks", READER_CLOCKS);
      $fflush(log);
    end else begin
      // read every row back: normal, verify with DIN 1, verify with DIN 0
      for (row = 0; row < 4; row = row + 1) begin
        for (mode = 0; mode < 3; mode = mode + 1) begin
          own_a = {row[1:0], 3'b000};
          own_vfy = (mode != 0);
          own_din = (mode == 1);
          @(negedge clk);
          own_rd = 1'b1;
          @(negedge clk);
          own_rd = 1'b0;

          // The next read's A, DIN and VFY change on the same edge, one clock after RD.
          @(negedge clk);
          case (mode)
            0: $fdisplay(log, "read %0d normal %02h", row, dout);
            1: $fdisplay(log, "read %0d verify1 %02h", row, dout);
            default: $fdisplay(log, "read %0d verify0 %02h", row, dout);
          endcase
          $fflush(log);
        end
      end
    end
    $fdisplay(log, "end");
    $fclose(log);
  end

endmodule
