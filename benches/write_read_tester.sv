// tolfuse write-read tester

// ngspice's Icarus shim reports an error whenever the analog side steps back by more
// than one time unit after a rejected timestep, so the unit is kept longer than the
// bench's largest analog step (9 ns).
`timescale 10ns/10ns

module write_read_tester (
    input  logic [7:0] dout,
    output logic [4:0] a,
    output logic       din,
    output logic       pgm,
    output logic       rd,
    output logic       vfy,
    output logic       read_supply
);

  // 32'hC5A36E19: bit 13 is 1 (left partly blown) and bit 22 is 0 (needs a retry)
  localparam logic [31:0] PATTERN = 32'hC5A36E19;
  localparam logic [15:0] PULSE_CYCLES = 16'd20;
  localparam int SUPPLY_CLOCKS = 15;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        start = 1'b0;
  logic [4:0]  address = '0;
  logic        data = 1'b0;
  logic [4:0]  seq_a;
  logic        seq_din, seq_pgm, seq_rd, seq_vfy, busy, done, flag;
  logic [2:0]  pulses;
  logic [4:0]  own_a = '0;
  logic        own_din = 1'b0, own_rd = 1'b0, own_vfy = 1'b0, own = 1'b0;
  logic        supply_low = 1'b0;
  integer      log, row, mode, index;

  always #5 clk = ~clk;

  tolfuse_seq sequencer (
      .clk(clk), .rst_n(rst_n), .start(start), .address(address), .data(data),
      .pulse_cycles(PULSE_CYCLES), .dout(dout), .a(seq_a), .din(seq_din), .pgm(seq_pgm),
      .rd(seq_rd), .vfy(seq_vfy), .busy(busy), .done(done), .flag(flag), .pulses(pulses));

  assign a   = own ? own_a : seq_a;
  assign din = own ? own_din : seq_din;
  assign pgm = own ? 1'b0 : seq_pgm;
  assign rd  = own ? own_rd : seq_rd;
  assign vfy = own ? own_vfy : seq_vfy;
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
    $fdisplay(log, "end");
    $fclose(log);
  end

endmodule
