// tolfuse power-up reader bench

`timescale 1ns/1ps

module boot_bench;

  localparam real CLOCK_NS = 100.0;
  localparam int  BL = 0;
  localparam int  BLB = 1;
  localparam int  READS = 12;
  localparam real INTACT_OHM = 150.0;
  localparam real BLOWN_OHM = 50000.0;
  localparam real DRIFT_OHM = 4000.0;
  localparam logic [31:0] PATTERN = 32'hC5A36E19;
  localparam int  DRIFT_BIT = 13;

  // Two clocks of READY synchroniser, one to set up the first read and four a read.
  localparam int  READ_CLOCKS = 2 + 1 + 4 * READS;

  // Plan eight checks a pass, one on the virgin word, five on READY, three on the reset and
  // four at the end.
  localparam int CHECKS_PER_PASS = 8;
  localparam int PASSES = 6;
  localparam int PLANNED_CHECKS = CHECKS_PER_PASS * PASSES + 1 + 5 + 3 + 4;

  // stop a bench that has hung
  localparam real TIME_LIMIT_NS = 2.0e5;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  wire  [7:0]  dout;
  wire  [4:0]  a;
  wire  [1:0]  msel;
  wire         din, pgm, rd, vfy, ready, valid, blank;
  wire  [31:0] trim_word, margin_mask;

  integer checks_made = 0;
  integer failed = 0;

  always #(CLOCK_NS / 2) clk = ~clk;

  tolfuse_boot reader (
      .clk(clk), .rst_n(rst_n), .ready(ready), .dout(dout), .a(a), .din(din), .pgm(pgm), .rd(rd),
      .vfy(vfy), .msel(msel), .valid(valid), .trim_word(trim_word), .margin_mask(margin_mask),
      .blank(blank));

  tolfuse macro (
      .A(a), .DIN(din), .PGM(pgm), .RD(rd), .VFY(vfy), .MSEL(msel), .DOUT(dout), .READY(ready));

  initial begin
    #(TIME_LIMIT_NS);
    $fatal(1, "boot_bench: time limit of %0.0f ns reached, the bench did not finish", TIME_LIMIT_NS);
  end

  task automatic check(input logic pass, input string what);
    checks_made = checks_made + 1;
    if (pass === 1'b1) begin
      $display("boot_bench: pass: %s", what);
    end else begin
      failed = failed + 1;
      $display("boot_bench: FAIL: %s", what);
    end
  endtask

  // time A, DIN, VFY and MSEL against every RD strobe
  logic watching = 1'b0;

  strobe_order #(.CLOCK_NS(CLOCK_NS), .BENCH("boot_bench")) order (
      .watching(watching), .a(a), .din(din), .vfy(vfy), .msel(msel), .pgm(pgm), .rd(rd));

  // Check every read of a pass against its place: four normal reads, then each row in
  // verify at MSEL 01 with DIN 1 and DIN 0. The bench restarts the count where the reader
  // must restart.
  integer reads_in_pass = 0;
  integer read_errors = 0;
  integer early_outputs = 0;
  integer strobes = 0;
  integer pgm_edges = 0;
  real    last_read_time = -1.0e12;
  real    valid_time;
  integer valid_reads;

  function automatic logic [9:0] wanted_read(input integer index);
    logic [1:0] row;
    if (index < 4)
      return {index[1:0], 3'b000, 1'b0, 1'b0, 2'b00, 1'b0};
    row = (index - 4) / 2;
    return {row, 3'b000, index % 2 == 0, 1'b1, 2'b01, 1'b0};
  endfunction

  always @(posedge rd) begin
    if (rd === 1'b1) begin
      strobes = strobes + 1;
      if (reads_in_pass >= READS || {a, din, vfy, msel, pgm} !== wanted_read(reads_in_pass)) begin
        read_errors = read_errors + 1;
        $display("boot_bench: %0.1f ns: read %0d of the pass with A %b, DIN %b, VFY %b, MSEL %b", $realtime,
                 reads_in_pass, a, din, vfy, msel);
      end
      if (!valid && (trim_word !== '0 || margin_mask !== '0 || blank !== 1'b0)) begin
        early_outputs = early_outputs + 1;
        $display("boot_bench: %0.1f ns: outputs not 0 before VALID", $realtime);
      end
      reads_in_pass = reads_in_pass + 1;
      last_read_time = $realtime;
    end
  end

  always @(posedge valid) begin
    valid_time = $realtime;
    valid_reads = reads_in_pass;
  end

  always @(posedge pgm) pgm_edges = pgm_edges + 1;

  // count clocks from READY to VALID
  integer clock_edges = 0;
  integer ready_edge = 0;

  always @(posedge clk) clock_edges = clock_edges + 1;
  always @(posedge ready) ready_edge = clock_edges;

  // set every link of the macro for one part: 1 blows the BL side, 0 the BLB side
  task automatic load_part(input logic [31:0] word, input logic programmed, input integer drift_bit);
    integer number;
    real    bl, blb;
    for (number = 0; number < 32; number = number + 1) begin
      bl = INTACT_OHM;
      blb = INTACT_OHM;
      if (programmed) begin
        if (word[number])
          bl = (number == drift_bit) ? DRIFT_OHM : BLOWN_OHM;
        else
          blb = (number == drift_bit) ? DRIFT_OHM : BLOWN_OHM;
      end
      macro.set_link(number, BL, bl, bl, 5.0, 1000.0);
      macro.set_link(number, BLB, blb, blb, 5.0, 1000.0);
    end
  endtask

  // Power a part up: reset the reader with V2V off, release reset, and bring V2V up late,
  // so that the reader must wait for READY.
  task automatic power_up(input string name, input logic [31:0] word, input logic programmed,
                          input integer drift_bit);
    $display("boot_bench: %s", name);
    watching = 1'b0;
    macro.set_supply(1'b0);
    rst_n = 1'b0;
    load_part(word, programmed, drift_bit);
    @(negedge clk);
    rst_n = 1'b1;
    reads_in_pass = 0;
    @(negedge clk);
    watching = 1'b1;
    repeat (20) @(negedge clk);
    check(reads_in_pass == 0, $sformatf("%s: no read while READY is low", name));
    #(CLOCK_NS / 4) macro.set_supply(1'b1);
  endtask

  // wait for VALID and check the pass and its outputs
  task automatic finish_pass(input string name, input logic [31:0] word, input logic [31:0] margin,
                             input logic blank_wanted, input logic word_used);
    logic   finished;
    integer limit;

    finished = 1'b0;
    limit = READ_CLOCKS + 20;
    fork
      begin
        wait (valid === 1'b1);
        finished = 1'b1;
      end
      repeat (limit) @(posedge clk);
    join_any
    disable fork;
    @(negedge clk);

    check(finished, $sformatf("%s: VALID within %0d clocks of READY", name, limit));
    check(clock_edges - ready_edge == READ_CLOCKS && valid_reads == READS && reads_in_pass == READS &&
          valid_time - last_read_time >= 2 * CLOCK_NS,
          $sformatf("%s: VALID %0d clocks after READY (%0d wanted), after the last of %0d reads", name,
                    clock_edges - ready_edge, READ_CLOCKS, valid_reads));
    check(read_errors == 0, $sformatf("%s: every read in its place (%0d wrong)", name, read_errors));
    check(early_outputs == 0, $sformatf("%s: word, mask and BLANK 0 before VALID", name));
    if (word_used)
      check(trim_word === word, $sformatf("%s: trim word %h, %h wanted", name, trim_word, word));
    else
      check(trim_word === macro.latch_offset,
            $sformatf("%s: trim word %h is the view's latch offsets %h", name, trim_word, macro.latch_offset));
    check(margin_mask === margin, $sformatf("%s: margin mask %h, %h wanted", name, margin_mask, margin));
    check(blank === blank_wanted, $sformatf("%s: BLANK %b, %b wanted", name, blank, blank_wanted));
    read_errors = 0;
    early_outputs = 0;
  endtask

  integer strobes_before;
  logic [31:0] word_before;
  real reset_time, rd_fall_time;

  always @(negedge rd) rd_fall_time = $realtime;

  initial begin
    $display("boot_bench: %0d checks planned", PLANNED_CHECKS);
    @(negedge clk);

    // healthy part with both DIN values
    power_up("healthy part", PATTERN, 1'b1, -1);
    finish_pass("healthy part", PATTERN, 32'h0, 1'b0, 1'b1);

    // BL link of bit 13 drifted to 4 kohm: read as 1, margin bit set
    power_up("bit 13 drifted to 4 kohm", PATTERN, 1'b1, DRIFT_BIT);
    finish_pass("bit 13 drifted to 4 kohm", PATTERN, 32'h1 << DRIFT_BIT, 1'b0, 1'b1);

    // blank part: the normal word is the latch offsets and BLANK must say so
    check(macro.latch_offset !== 32'h0 && macro.latch_offset !== 32'hFFFFFFFF,
          $sformatf("virgin word %h is mixed, so a BLANK taken from it would show", macro.latch_offset));
    power_up("blank part", PATTERN, 1'b0, -1);
    finish_pass("blank part", PATTERN, 32'hFFFFFFFF, 1'b1, 1'b0);

    // READY falls 30 ns into the seventh read and returns 1 us later
    power_up("READY lost in mid-read", ~PATTERN, 1'b1, -1);
    wait (reads_in_pass == 7);
    #30 macro.set_supply(1'b0);
    #1;
    check(rd === 1'b0 && valid === 1'b0, "RD dropped at once and VALID low when READY fell");
    strobes_before = strobes;
    #(10 * CLOCK_NS + 13.0);
    check(strobes == strobes_before && valid === 1'b0, "no read and no VALID while READY is low");
    reads_in_pass = 0;
    macro.set_supply(1'b1);
    finish_pass("READY lost in mid-read", ~PATTERN, 32'h0, 1'b0, 1'b1);

    // READY lost after VALID: the word stays and no pass starts
    word_before = trim_word;
    strobes_before = strobes;
    macro.set_supply(1'b0);
    repeat (5) @(negedge clk);
    check(valid === 1'b1 && trim_word === word_before, "VALID and the word held while READY is low");
    macro.set_supply(1'b1);
    repeat (READ_CLOCKS + 10) @(negedge clk);
    check(valid === 1'b1 && trim_word === word_before && margin_mask === 32'h0 && blank === 1'b0,
          "VALID, word, mask and BLANK held after READY returns");
    check(strobes == strobes_before, $sformatf("%0d reads after VALID, none wanted", strobes - strobes_before));

    // reset 37 ns into the RD strobe of the fourth read, away from any clock edge
    power_up("reset in mid-read", PATTERN, 1'b1, -1);
    wait (reads_in_pass == 4);
    #37;
    watching = 1'b0;
    reset_time = $realtime;
    rst_n = 1'b0;
    #1;
    check(rd_fall_time == reset_time && rd === 1'b0, $sformatf("RD fell %0.3f ns after rst_n", rd_fall_time - reset_time));
    check(valid === 1'b0 && trim_word === '0 && margin_mask === '0 && blank === 1'b0,
          "VALID, word, mask and BLANK cleared by reset");
    check(a === '0 && din === 1'b0 && vfy === 1'b0 && msel === 2'b00 && pgm === 1'b0,
          "A, DIN, VFY and MSEL cleared by reset");
    @(negedge clk);
    @(negedge clk);
    rst_n = 1'b1;
    reads_in_pass = 0;
    ready_edge = clock_edges;
    @(negedge clk);
    watching = 1'b1;
    finish_pass("reset in mid-read", PATTERN, 32'h0, 1'b0, 1'b1);

    // the same part powered up again, to time a clean pass after the reset case
    power_up("healthy part again", PATTERN, 1'b1, -1);
    finish_pass("healthy part again", PATTERN, 32'h0, 1'b0, 1'b1);

    // check the whole run
    repeat (3) @(negedge clk);
    check(order.violations == 0,
          $sformatf("A, DIN, VFY and MSEL one clock before and after every strobe (%0d moves inside)",
                    order.violations));
    check(macro.violations == 0, $sformatf("%0d setup or hold violations at the macro's pins", macro.violations));
    check(macro.ignored == 0, $sformatf("%0d strobes ignored by the macro", macro.ignored));
    check(pgm_edges == 0 && macro.pulses == 0, $sformatf("PGM never rose (%0d edges)", pgm_edges));

    if (checks_made != PLANNED_CHECKS)
      $display("boot_bench: FAIL: %0d checks made, %0d planned", checks_made, PLANNED_CHECKS);
    $display("boot_bench: %0d of %0d checks failed", failed, checks_made);
    $display("failures = %0d", failed + (checks_made > PLANNED_CHECKS ? checks_made - PLANNED_CHECKS : PLANNED_CHECKS - checks_made));
    $finish(0);
  end

endmodule
