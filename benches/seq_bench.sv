// tolfuse sequencer bench

`timescale 1ns/1ps

module seq_bench;

  localparam real CLOCK_NS = 100.0;
  localparam real SLACK_NS = 0.001;
  localparam int  DEFAULT_CYCLES = 2000;
  localparam int  SET_CYCLES = 20;
  localparam int  BL = 0;
  localparam int  BLB = 1;
  localparam real PARTIAL_OHM = 3000.0;

  // plan eight checks a program operation, three for the reset and five at the end
  localparam int CHECKS_PER_BIT = 8;
  localparam int OPERATIONS = 13;
  localparam int PLANNED_CHECKS = CHECKS_PER_BIT * OPERATIONS + 3 + 5;

  // stop a bench that has hung
  localparam real TIME_LIMIT_NS = 5.0e6;

  typedef enum int {BLOWN, PARTIAL, INTACT} outcome_t;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        start = 1'b0;
  logic [4:0]  address = '0;
  logic        data = 1'b0;
  logic [15:0] pulse_cycles = '0;
  wire  [7:0]  dout;
  wire  [4:0]  a;
  wire         din, pgm, rd, vfy, busy, done, flag;
  wire  [2:0]  pulses;
  wire         ready;

  integer checks_made = 0;
  integer failed = 0;
  integer strobes_wanted = 0;
  logic   programmed [0:31][0:1];
  integer bit_index, side;

  always #(CLOCK_NS / 2) clk = ~clk;

  tolfuse_seq sequencer (
      .clk(clk), .rst_n(rst_n), .start(start), .address(address), .data(data),
      .pulse_cycles(pulse_cycles), .dout(dout), .a(a), .din(din), .pgm(pgm), .rd(rd),
      .vfy(vfy), .busy(busy), .done(done), .flag(flag), .pulses(pulses));

  tolfuse macro (.A(a), .DIN(din), .PGM(pgm), .RD(rd), .VFY(vfy), .MSEL(2'b00), .DOUT(dout), .READY(ready));

  initial begin
    #(TIME_LIMIT_NS);
    $fatal(1, "seq_bench: time limit of %0.0f ns reached, the bench did not finish", TIME_LIMIT_NS);
  end

  task automatic check(input logic pass, input string what);
    checks_made = checks_made + 1;
    if (pass === 1'b1) begin
      $display("seq_bench: pass: %s", what);
    end else begin
      failed = failed + 1;
      $display("seq_bench: FAIL: %s", what);
    end
  endtask

  // time A, DIN and VFY against every strobe once the first reset has ended
  logic watching = 1'b0;

  strobe_order #(.CLOCK_NS(CLOCK_NS), .BENCH("seq_bench")) order (
      .watching(watching), .a(a), .din(din), .vfy(vfy), .msel(2'b00), .pgm(pgm), .rd(rd));

  // count the pulses and verify reads of the operation under way
  logic   in_operation = 1'b0;
  logic [4:0] wanted_address;
  logic   wanted_data;
  real    wanted_width;
  integer pulse_count, read_count, width_errors, program_errors, verify_errors;
  real    pulse_rise, pgm_fall_time, reset_time;

  always @(posedge pgm) begin
    pulse_rise = $realtime;
    if (in_operation) begin
      pulse_count = pulse_count + 1;
      if (a !== wanted_address || din !== wanted_data) begin
        program_errors = program_errors + 1;
        $display("seq_bench: %0.1f ns: PGM rose with A %b and DIN %b", $realtime, a, din);
      end
    end
  end

  always @(negedge pgm) begin
    pgm_fall_time = $realtime;
    if (in_operation && pgm === 1'b0) begin
      if ($realtime - pulse_rise > wanted_width + SLACK_NS || $realtime - pulse_rise < wanted_width - SLACK_NS) begin
        width_errors = width_errors + 1;
        $display("seq_bench: %0.1f ns: PGM was high %0.1f ns, %0.1f ns wanted", $realtime,
                 $realtime - pulse_rise, wanted_width);
      end
    end
  end

  // check that reads alternate between the bit's own DIN and the inverse
  always @(posedge rd) begin
    if (in_operation) begin
      if (vfy !== 1'b1 || a !== wanted_address || din !== (read_count % 2 == 0 ? wanted_data : !wanted_data)) begin
        verify_errors = verify_errors + 1;
        $display("seq_bench: %0.1f ns: read %0d of the bit with A %b, DIN %b, VFY %b", $realtime,
                 read_count, a, din, vfy);
      end
      read_count = read_count + 1;
    end
  end

  // program one bit and check what the sequencer and the links did
  task automatic program_bit(input integer bit_number, input logic bit_data, input integer cycles,
                             input integer pulses_wanted, input logic flag_wanted, input outcome_t outcome);
    logic   finished;
    integer limit, link;
    real    blown_value, ohm, partner;

    $display("seq_bench: bit %0d with DIN %0d, pulse pin %0d", bit_number, bit_data, cycles);
    link = bit_data ? BL : BLB;
    blown_value = macro.blown_ohm[bit_number][link];
    programmed[bit_number][BL] = 1'b1;
    programmed[bit_number][BLB] = 1'b1;

    // start on the falling clock edge
    wanted_address = bit_number[4:0];
    wanted_data = bit_data;
    wanted_width = (cycles == 0 ? DEFAULT_CYCLES : cycles) * CLOCK_NS;
    pulse_count = 0;
    read_count = 0;
    width_errors = 0;
    program_errors = 0;
    verify_errors = 0;
    in_operation = 1'b1;
    strobes_wanted = strobes_wanted + 3 * pulses_wanted;
    address = bit_number[4:0];
    data = bit_data;
    pulse_cycles = cycles[15:0];
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;

    // wait for done, at most five pulses and their verifies
    finished = 1'b0;
    limit = 5 * ((cycles == 0 ? DEFAULT_CYCLES : cycles) + 10) + 20;
    fork
      begin
        @(posedge done);
        finished = 1'b1;
      end
      repeat (limit) @(posedge clk);
    join_any
    disable fork;
    @(negedge clk);
    in_operation = 1'b0;

    ohm = macro.link_ohm(bit_number, link);
    partner = macro.link_ohm(bit_number, 1 - link);
    check(finished, $sformatf("bit %0d: done within %0d clocks", bit_number, limit));
    check(done === 1'b1 && busy === 1'b0, $sformatf("bit %0d: done high and busy low at the end", bit_number));
    check(pulses === pulses_wanted[2:0], $sformatf("bit %0d: pulse count %0d, %0d wanted", bit_number, pulses, pulses_wanted));
    check(flag === flag_wanted, $sformatf("bit %0d: flag %b, %b wanted", bit_number, flag, flag_wanted));
    check(pulse_count == pulses_wanted && program_errors == 0,
          $sformatf("bit %0d: %0d PGM pulses with the bit's A and DIN (%0d wrong), %0d wanted", bit_number,
                    pulse_count, program_errors, pulses_wanted));
    check(width_errors == 0 && pulse_count > 0,
          $sformatf("bit %0d: every PGM pulse %0.0f ns long", bit_number, wanted_width));
    check(read_count == 2 * pulses_wanted && verify_errors == 0,
          $sformatf("bit %0d: %0d verify reads, own DIN then inverse (%0d wrong), %0d wanted", bit_number,
                    read_count, verify_errors, 2 * pulses_wanted));
    case (outcome)
      BLOWN:   check(ohm == blown_value && partner == macro.intact_ohm[bit_number][1 - link],
                     $sformatf("bit %0d: link blown to %0.0f ohm, partner %0.0f ohm", bit_number, ohm, partner));
      PARTIAL: check(ohm == PARTIAL_OHM && partner == macro.intact_ohm[bit_number][1 - link],
                     $sformatf("bit %0d: link left at %0.0f ohm, partner %0.0f ohm", bit_number, ohm, partner));
      default: check(ohm == macro.intact_ohm[bit_number][link] && partner == macro.intact_ohm[bit_number][1 - link],
                     $sformatf("bit %0d: links still intact at %0.0f and %0.0f ohm", bit_number, ohm, partner));
    endcase
  endtask

  integer stray;
  integer edges_at_reset;
  integer clock_edges = 0;

  always @(posedge clk) clock_edges = clock_edges + 1;

  initial begin
    $display("seq_bench: %0d checks planned", PLANNED_CHECKS);
    for (bit_index = 0; bit_index < 32; bit_index = bit_index + 1)
      for (side = BL; side <= BLB; side = side + 1)
        programmed[bit_index][side] = 1'b0;

    // set link values after the view's own defaults at time 0
    @(negedge clk);
    macro.set_link(22, BLB, 150.0, 50000.0, 5.0, 3000.0);
    macro.set_link(13, BL, 150.0, PARTIAL_OHM, 5.0, 1000.0);
    macro.set_link(30, BL, 150.0, 50000.0, 50.0, 1000.0);
    macro.set_link(19, BLB, 50000.0, 50000.0, 5.0, 1000.0);
    rst_n = 1'b1;
    watching = 1'b1;
    repeat (2) @(negedge clk);

    // measure the pulse at the default and at a set length
    program_bit(5, 1'b1, 0, 1, 1'b0, BLOWN);
    program_bit(6, 1'b0, SET_CYCLES, 1, 1'b0, BLOWN);

    // program a bit that needs a retry, one left partly blown and one that never blows
    program_bit(22, 1'b0, SET_CYCLES, 2, 1'b0, BLOWN);
    program_bit(13, 1'b1, SET_CYCLES, 4, 1'b1, PARTIAL);
    program_bit(30, 1'b1, SET_CYCLES, 4, 1'b1, INTACT);

    // flag a cell whose partner link is open from the start, as its inverse verify fails
    program_bit(19, 1'b1, SET_CYCLES, 4, 1'b1, BLOWN);

    // program bits back to back across rows and with both data values
    program_bit(0, 1'b1, SET_CYCLES, 1, 1'b0, BLOWN);
    program_bit(1, 1'b0, SET_CYCLES, 1, 1'b0, BLOWN);
    program_bit(9, 1'b1, SET_CYCLES, 1, 1'b0, BLOWN);
    program_bit(17, 1'b0, SET_CYCLES, 1, 1'b0, BLOWN);
    program_bit(25, 1'b1, SET_CYCLES, 1, 1'b0, BLOWN);
    program_bit(31, 1'b0, SET_CYCLES, 1, 1'b0, BLOWN);

    // reset 537 ns into a default pulse, away from any clock edge
    $display("seq_bench: reset in the middle of a pulse on bit 2");
    address = 5'd2;
    data = 1'b1;
    pulse_cycles = 16'd0;
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    @(posedge pgm);
    #(5 * CLOCK_NS + 37.0);
    watching = 1'b0;
    edges_at_reset = clock_edges;
    reset_time = $realtime;
    rst_n = 1'b0;
    #1;
    check(pgm_fall_time == reset_time && pgm === 1'b0 && clock_edges == edges_at_reset,
          $sformatf("PGM fell %0.3f ns after rst_n with no clock edge", pgm_fall_time - reset_time));
    check(rd === 1'b0 && busy === 1'b0 && done === 1'b0 && flag === 1'b0 && pulses === 3'd0,
          "RD, busy, done, flag and the pulse count cleared by reset");
    check(macro.link_ohm(2, BL) == macro.intact_ohm[2][BL] && macro.link_ohm(2, BLB) == macro.intact_ohm[2][BLB],
          "the cut pulse left bit 2 intact");
    strobes_wanted = strobes_wanted + 1;
    @(negedge clk);
    rst_n = 1'b1;
    @(negedge clk);
    watching = 1'b1;

    // program the same bit again after reset
    program_bit(2, 1'b1, SET_CYCLES, 1, 1'b0, BLOWN);
    repeat (5) @(negedge clk);

    // check the whole run
    stray = 0;
    for (bit_index = 0; bit_index < 32; bit_index = bit_index + 1)
      for (side = BL; side <= BLB; side = side + 1)
        if (!programmed[bit_index][side] && macro.link_ohm(bit_index, side) != macro.intact_ohm[bit_index][side])
          stray = stray + 1;
    check(stray == 0, $sformatf("%0d links changed that no operation addressed", stray));
    check(order.violations == 0,
          $sformatf("A, DIN and VFY one clock before and after every strobe (%0d moves inside)", order.violations));
    check(order.strobes == strobes_wanted,
          $sformatf("%0d strobes measured, %0d wanted", order.strobes, strobes_wanted));
    check(macro.violations == 0, $sformatf("%0d setup or hold violations at the macro's pins", macro.violations));
    check(macro.ignored == 0, $sformatf("%0d strobes ignored by the macro", macro.ignored));

    if (checks_made != PLANNED_CHECKS)
      $display("seq_bench: FAIL: %0d checks made, %0d planned", checks_made, PLANNED_CHECKS);
    $display("seq_bench: %0d of %0d checks failed", failed, checks_made);
    $display("failures = %0d", failed + (checks_made > PLANNED_CHECKS ? checks_made - PLANNED_CHECKS : PLANNED_CHECKS - checks_made));
    $finish(0);
  end

endmodule
