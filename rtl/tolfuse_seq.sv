// tolfuse program-verify sequencer

module tolfuse_seq (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [4:0]  address,
    input  logic        data,
    input  logic [15:0] pulse_cycles,
    input  logic [7:0]  dout,
    output logic [4:0]  a,
    output logic        din,
    output logic        pgm,
    output logic        rd,
    output logic        vfy,
    output logic        busy,
    output logic        done,
    output logic        flag,
    output logic [2:0]  pulses
);

  localparam logic [2:0] MAX_PULSES = 3'd4;

  typedef enum logic [3:0] {
    IDLE, SETUP, PULSE, HOLD, VERIFY_SETUP, VERIFY_STROBE, VERIFY_HOLD, VERIFY_SAMPLE, FINISH
  } state_t;

  state_t      state;
  // 200 us at the 10 MHz clock when the pulse pin is 0
  localparam logic [15:0] DEFAULT_PULSE_CYCLES = 16'd2000;

  logic [15:0] count;
  logic        inverse;
  logic        own_ok;
  logic        bit_value;

  assign bit_value = dout[a[2:0]];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state   <= IDLE;
      count   <= '0;
      inverse <= 1'b0;
      own_ok  <= 1'b0;
      a       <= '0;
      din     <= 1'b0;
      pgm     <= 1'b0;
      rd      <= 1'b0;
      vfy     <= 1'b0;
      busy    <= 1'b0;
      done    <= 1'b0;
      flag    <= 1'b0;
      pulses  <= '0;
    end else begin
      case (state)
        // take the request
        IDLE: begin
          if (start) begin
            a      <= address;
            din    <= data;
            vfy    <= 1'b0;
            busy   <= 1'b1;
            done   <= 1'b0;
            flag   <= 1'b0;
            pulses <= '0;
            state  <= SETUP;
          end
        end

        // address and data stand one clock before the strobe
        SETUP: begin
          pgm    <= 1'b1;
          count  <= (pulse_cycles == 16'd0) ? DEFAULT_PULSE_CYCLES : pulse_cycles;
          pulses <= pulses + 3'd1;
          state  <= PULSE;
        end

        PULSE: begin
          if (count == 16'd1) begin
            pgm   <= 1'b0;
            state <= HOLD;
          end else begin
            count <= count - 16'd1;
          end
        end

        // hold one clock, then set up the verify with the bit's own data
        HOLD: begin
          vfy     <= 1'b1;
          inverse <= 1'b0;
          state   <= VERIFY_SETUP;
        end

        VERIFY_SETUP: begin
          rd    <= 1'b1;
          state <= VERIFY_STROBE;
        end

        VERIFY_STROBE: begin
          rd    <= 1'b0;
          state <= VERIFY_HOLD;
        end

        VERIFY_HOLD: begin
          state <= VERIFY_SAMPLE;
        end

        // own data must read 1, the inverse 0
        VERIFY_SAMPLE: begin
          if (!inverse) begin
            own_ok  <= bit_value;
            inverse <= 1'b1;
            din     <= ~din;
            state   <= VERIFY_SETUP;
          end else begin
            din <= ~din;
            vfy <= 1'b0;
            if (own_ok && !bit_value) begin
              state <= FINISH;
            end else if (pulses == MAX_PULSES) begin
              flag  <= 1'b1;
              state <= FINISH;
            end else begin
              state <= SETUP;
            end
          end
        end

        FINISH: begin
          busy  <= 1'b0;
          done  <= 1'b1;
          state <= IDLE;
        end

        default: state <= IDLE;
      endcase
    end
  end

endmodule
