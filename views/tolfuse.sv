// tolfuse behavioural view

`timescale 1ns/1ps

module tolfuse #(
    parameter real INTACT_OHM = 150.0,
    parameter real BLOWN_OHM = 50000.0,
    parameter real BLOW_MA = 5.0,
    parameter real BLOW_NS = 1000.0,
    parameter real PROGRAM_VOLTS = 5.0,
    parameter real PATH_OHM = 250.0,
    parameter real VERIFY_OHM = 8700.0,
    parameter real READ_NMOS_OHM = 2000.0,
    parameter real OUTPUT_HOLD_NS = 5.0,
    // slowest access and program recovery over the supply, temperature and process ranges
    parameter real ACCESS_NS = 55.0,
    parameter real RECOVERY_NS = 77.0,
    parameter real SETUP_NS = 20.0,
    parameter real HOLD_NS = 20.0,
    // control's power-on reset at tt, 500 ns at slowp_cold
    parameter real POWER_ON_NS = 350.0,
    parameter integer VIRGIN_SEED = 1
) (
    input  logic [4:0] A,
    input  logic       DIN,
    input  logic       PGM,
    input  logic       RD,
    input  logic       VFY,
    input  logic [1:0] MSEL,
    output logic [7:0] DOUT,
    output logic       READY
);

  localparam int BITS = 32;
  localparam int BL = 0;
  localparam int BLB = 1;

  // links by bit (8 * row + column) and side
  real resistance [0:BITS-1][0:1];
  real intact_ohm [0:BITS-1][0:1];
  real blown_ohm  [0:BITS-1][0:1];
  real blow_ma    [0:BITS-1][0:1];
  real blow_ns    [0:BITS-1][0:1];
  real charged_ns [0:BITS-1][0:1];

  integer violations = 0;
  integer ignored = 0;
  integer pulses = 0;
  integer reads = 0;

  real    last_change = -1.0e12;
  real    last_strobe = -1.0e12;
  logic   last_strobe_pgm = 1'b0;
  logic   armed = 1'b0;
  logic   pgm_high = 1'b0;
  real    pgm_fall = -1.0e12;
  logic   reading = 1'b0;

  logic       pulse_on = 1'b0;
  logic       pulse_known;
  logic [4:0] pulse_bit;
  logic       pulse_din;
  real        pulse_start;

  logic       read_known;
  real        held_ns;
  logic [1:0] read_row;
  logic       read_din;
  logic       read_vfy;
  logic [1:0] read_margin;

  // V2V present, set and cleared by the bench with set_supply
  logic        supply = 1'b1;
  logic [31:0] latch_offset;

  integer bit_index, side, seed, draw;

  initial begin
    DOUT = '0;
    READY = 1'b0;
    for (bit_index = 0; bit_index < BITS; bit_index = bit_index + 1)
      for (side = BL; side <= BLB; side = side + 1)
        set_link(bit_index, side, INTACT_OHM, BLOWN_OHM, BLOW_MA, BLOW_NS);

    // Draw each cell's latch offset once from the seed. The top bit is taken, because the
    // low bits of $random repeat with a short period.
    seed = VIRGIN_SEED;
    for (bit_index = 0; bit_index < BITS; bit_index = bit_index + 1) begin
      draw = $random(seed);
      latch_offset[bit_index] = draw[31];
    end
  end

  // set one link's values, from the bench after time 0
  task automatic set_link(input integer bit_number, input integer link_side, input real intact,
                          input real blown, input real current_ma, input real time_ns);
    intact_ohm[bit_number][link_side] = intact;
    blown_ohm[bit_number][link_side]  = blown;
    blow_ma[bit_number][link_side]    = current_ma;
    blow_ns[bit_number][link_side]    = time_ns;
    resistance[bit_number][link_side] = intact;
    charged_ns[bit_number][link_side] = 0.0;
  endtask

  function automatic real link_ohm(input integer bit_number, input integer link_side);
    return resistance[bit_number][link_side];
  endfunction

  function automatic real program_ma(input real link);
    return 1000.0 * PROGRAM_VOLTS / (PATH_OHM + link);
  endfunction

  // Credit the pulse only when the link's current at the start of the pulse exceeds its
  // blow current. A link left partly blown then draws too little to blow any further.
  task automatic apply_pulse(input integer bit_number, input integer link_side, input real width_ns);
    if (program_ma(resistance[bit_number][link_side]) > blow_ma[bit_number][link_side]) begin
      charged_ns[bit_number][link_side] = charged_ns[bit_number][link_side] + width_ns;
      if (charged_ns[bit_number][link_side] >= blow_ns[bit_number][link_side])
        resistance[bit_number][link_side] = blown_ohm[bit_number][link_side];
    end
  endtask

  // Fewer loads or legs of the reference move the threshold by k (R_D + R_rd) - R_rd,
  // because the read NMOS is in series with the link and its replica with each leg.
  function automatic real verify_ohm(input logic [1:0] margin);
    real ratio;
    case (margin)
      2'b01:   ratio = 6.0 / 8.0;
      2'b10:   ratio = 8.0 / 6.0;
      2'b11:   ratio = 8.0 / 5.0;
      default: ratio = 1.0;
    endcase
    return ratio * (VERIFY_OHM + READ_NMOS_OHM) - READ_NMOS_OHM;
  endfunction

  // Two equal links leave the decision to the cell's latch offset, as in a virgin part.
  function automatic logic [7:0] read_word(input logic [1:0] row, input logic verify, input logic data,
                                           input logic [1:0] margin);
    logic [7:0] word;
    integer column, number;
    for (column = 0; column < 8; column = column + 1) begin
      number = 8 * row + column;
      if (verify)
        word[column] = resistance[number][data ? BL : BLB] > verify_ohm(margin);
      else if (resistance[number][BL] == resistance[number][BLB])
        word[column] = latch_offset[number];
      else
        word[column] = resistance[number][BL] > resistance[number][BLB];
    end
    return word;
  endfunction

  // switch V2V, from the bench
  task automatic set_supply(input logic present);
    supply = present;
  endtask

  // check setup and hold of A, DIN, VFY and MSEL
  function automatic logic setup_met();
    return ($realtime - last_change) >= SETUP_NS;
  endfunction

  task automatic note_strobe(input string name);
    if (!setup_met()) begin
      violations = violations + 1;
      $display("tolfuse: %0.1f ns: A, DIN, VFY or MSEL moved %0.1f ns before %s rose, setup is %0.1f ns",
               $realtime, $realtime - last_change, name, SETUP_NS);
    end
    last_strobe = $realtime;
    last_strobe_pgm = (name == "PGM");
  endtask

  task automatic ignore_strobe(input string why);
    ignored = ignored + 1;
    $display("tolfuse: %0.1f ns: %s and is ignored", $realtime, why);
  endtask

  // Mark the captured value unknown when an input moves inside the hold window.
  always @(A or DIN or VFY or MSEL) begin
    if ($realtime - last_strobe < HOLD_NS) begin
      violations = violations + 1;
      $display("tolfuse: %0.1f ns: A, DIN, VFY or MSEL moved %0.1f ns after the last strobe rose, hold is %0.1f ns",
               $realtime, $realtime - last_strobe, HOLD_NS);
      if (last_strobe_pgm)
        pulse_known = 1'b0;
      else
        read_known = 1'b0;
    end
    last_change = $realtime;
  end

  // raise READY once the power-on reset has run with V2V present
  always begin
    wait (supply === 1'b1);
    fork
      #(POWER_ON_NS);
      wait (supply !== 1'b1);
    join_any
    disable fork;
    if (supply === 1'b1) begin
      READY = 1'b1;
      wait (supply !== 1'b1);
    end
    READY = 1'b0;
  end

  // Cut a read or pulse under way when READY falls, and leave DOUT at 0 as the sense
  // amplifiers do without V2V.
  always @(negedge READY) begin
    if (reading) begin
      disable read_timer;
      reading = 1'b0;
      $display("tolfuse: %0.1f ns: READY fell during a read", $realtime);
    end
    if (pulse_on) begin
      pulse_on = 1'b0;
      $display("tolfuse: %0.1f ns: READY fell during a pulse, which programs nothing", $realtime);
    end
    DOUT = '0;
  end

  // arm once PGM has been seen low, and start the recovery when it falls from high
  always @(PGM) begin
    if (PGM === 1'b0) begin
      armed = 1'b1;
      if (pgm_high)
        pgm_fall = $realtime;
    end
    pgm_high = (PGM === 1'b1);
  end

  // take a program pulse
  always @(posedge PGM) begin
    if (PGM === 1'b1) begin
      note_strobe("PGM");
      if (READY !== 1'b1) begin
        ignore_strobe("PGM rose while READY is low");
      end else if (!armed) begin
        ignore_strobe("PGM rose before it was seen low");
      end else if (reading) begin
        ignore_strobe("PGM rose during a read");
      end else begin
        pulse_on    = 1'b1;
        pulse_bit   = A;
        pulse_din   = DIN;
        pulse_known = setup_met() && !$isunknown(A) && !$isunknown(DIN);
        pulse_start = $realtime;
      end
    end
  end

  always @(negedge PGM) begin
    if (pulse_on) begin
      pulse_on = 1'b0;
      pulses = pulses + 1;
      if (pulse_known)
        apply_pulse(pulse_bit, pulse_din ? BL : BLB, $realtime - pulse_start);
      else
        $display("tolfuse: %0.1f ns: pulse with an unknown address or data programs nothing", $realtime);
    end
  end

  // run a self-timed read
  always @(posedge RD) begin
    if (RD === 1'b1) begin
      note_strobe("RD");
      if (READY !== 1'b1) begin
        ignore_strobe("RD rose while READY is low");
      end else if (PGM !== 1'b0) begin
        ignore_strobe("RD rose while PGM is not low");
      end else if (reading) begin
        ignore_strobe("RD rose during a read");
      end else begin
        reading    = 1'b1;
        reads      = reads + 1;
        read_row   = A[4:3];
        read_din   = DIN;
        read_vfy   = VFY;
        read_margin = MSEL;
        read_known = setup_met() && !$isunknown(A[4:3]) && !$isunknown(DIN) && !$isunknown(VFY) &&
                     !(VFY && $isunknown(MSEL));

        // Drive DOUT unknown from the output hold time to the access time, so that a
        // sample taken too early shows. A read raised within the recovery time after
        // PGM falls starts only once it has run out, as the control block holds it.
        held_ns = pgm_fall + RECOVERY_NS - $realtime;
        if (held_ns < 0.0)
          held_ns = 0.0;
        fork
          begin : read_timer
            #(OUTPUT_HOLD_NS) DOUT = 'x;
            #(held_ns + ACCESS_NS - OUTPUT_HOLD_NS);
            DOUT = read_known ? read_word(read_row, read_vfy, read_din, read_margin) : 'x;
            reading = 1'b0;
          end
        join_none
      end
    end
  end

endmodule
