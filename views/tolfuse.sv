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
    parameter real OUTPUT_HOLD_NS = 5.0,
    parameter real ACCESS_NS = 45.0,
    parameter real SETUP_NS = 20.0,
    parameter real HOLD_NS = 20.0
) (
    input  logic [4:0] A,
    input  logic       DIN,
    input  logic       PGM,
    input  logic       RD,
    input  logic       VFY,
    output logic [7:0] DOUT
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
  logic   reading = 1'b0;

  logic       pulse_on = 1'b0;
  logic       pulse_known;
  logic [4:0] pulse_bit;
  logic       pulse_din;
  real        pulse_start;

  logic       read_known;
  logic [1:0] read_row;
  logic       read_din;
  logic       read_vfy;

  integer bit_index, side;

  initial begin
    DOUT = 'x;
    for (bit_index = 0; bit_index < BITS; bit_index = bit_index + 1)
      for (side = BL; side <= BLB; side = side + 1)
        set_link(bit_index, side, INTACT_OHM, BLOWN_OHM, BLOW_MA, BLOW_NS);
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

  function automatic logic [7:0] read_word(input logic [1:0] row, input logic verify, input logic data);
    logic [7:0] word;
    integer column, number;
    for (column = 0; column < 8; column = column + 1) begin
      number = 8 * row + column;
      if (verify)
        word[column] = resistance[number][data ? BL : BLB] > VERIFY_OHM;
      else
        word[column] = resistance[number][BL] > resistance[number][BLB];
    end
    return word;
  endfunction

  // check setup and hold of A, DIN and VFY
  function automatic logic setup_met();
    return ($realtime - last_change) >= SETUP_NS;
  endfunction

  task automatic note_strobe(input string name);
    if (!setup_met()) begin
      violations = violations + 1;
      $display("tolfuse: %0.1f ns: A, DIN or VFY moved %0.1f ns before %s rose, setup is %0.1f ns",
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
  always @(A or DIN or VFY) begin
    if ($realtime - last_strobe < HOLD_NS) begin
      violations = violations + 1;
      $display("tolfuse: %0.1f ns: A, DIN or VFY moved %0.1f ns after the last strobe rose, hold is %0.1f ns",
               $realtime, $realtime - last_strobe, HOLD_NS);
      if (last_strobe_pgm)
        pulse_known = 1'b0;
      else
        read_known = 1'b0;
    end
    last_change = $realtime;
  end

  // arm once PGM has been seen low
  always @(PGM) begin
    if (PGM === 1'b0)
      armed = 1'b1;
  end

  // take a program pulse
  always @(posedge PGM) begin
    if (PGM === 1'b1) begin
      note_strobe("PGM");
      if (!armed) begin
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
      if (PGM !== 1'b0) begin
        ignore_strobe("RD rose while PGM is not low");
      end else if (reading) begin
        ignore_strobe("RD rose during a read");
      end else begin
        reading    = 1'b1;
        reads      = reads + 1;
        read_row   = A[4:3];
        read_din   = DIN;
        read_vfy   = VFY;
        read_known = setup_met() && !$isunknown(A[4:3]) && !$isunknown(DIN) && !$isunknown(VFY);

        // Drive DOUT unknown from the output hold time to the access time, so that a
        // sample taken too early shows.
        fork
          begin
            #(OUTPUT_HOLD_NS) DOUT = 'x;
            #(ACCESS_NS - OUTPUT_HOLD_NS);
            DOUT = read_known ? read_word(read_row, read_vfy, read_din) : 'x;
            reading = 1'b0;
          end
        join_none
      end
    end
  end

endmodule
