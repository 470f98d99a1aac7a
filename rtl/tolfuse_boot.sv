// tolfuse power-up reader

module tolfuse_boot (
    input  logic        clk,
    input  logic        rst_n,
    // macro's READY, taken at any time; a fall before VALID restarts the reads from the
    // first once READY has been high for two clocks
    input  logic        ready,
    input  logic [7:0]  dout,
    output logic [4:0]  a,
    output logic        din,
    output logic        pgm,
    output logic        rd,
    output logic        vfy,
    output logic [1:0]  msel,
    // High after the last read of a pass that READY stayed high through. It then stays
    // high, with the three outputs below held, until rst_n. A later fall of READY starts
    // no new pass, because the links cannot have changed and the trims must not move.
    output logic        valid,
    // normal read, bit 8 * row + column, 0 while VALID is low
    output logic [31:0] trim_word,
    // bits whose two verify reads at MSEL 01 are not exactly one blown link on the side
    // that the normal read gives, 0 while VALID is low
    output logic [31:0] margin_mask,
    // every link read intact in both verify reads, so TRIM_WORD is a virgin part's latch
    // offsets and must not be used; 0 while VALID is low
    output logic        blank
);

  localparam logic [1:0] DRIFT_MARGIN = 2'b01;

  typedef enum logic [2:0] {IDLE, STROBE, RELEASE, ACCESS, SAMPLE} state_t;

  state_t      state;
  logic [1:0]  ready_sync;
  logic        ready_clear_n;
  logic        pass_n;
  logic [1:0]  row;
  logic [31:0] normal;
  logic [31:0] margin;
  logic [7:0]  verify_one;
  logic        any_blown;
  logic [7:0]  normal_row;
  logic [7:0]  margin_row;
  logic        last_read;

  assign a   = {row, 3'b000};
  assign pgm = 1'b0;

  assign trim_word   = valid ? normal : '0;
  assign margin_mask = valid ? margin : '0;
  assign blank       = valid & ~any_blown;

  // Clear the READY synchroniser at once on any low READY, however short, and release it
  // on the clock. Its output holds the read pass in reset, so that a read cut short by a
  // loss of V2V is never sampled.
  assign ready_clear_n = rst_n & ready;
  assign pass_n = rst_n & ready_sync[1];

  always_ff @(posedge clk or negedge ready_clear_n) begin
    if (!ready_clear_n)
      ready_sync <= '0;
    else
      ready_sync <= {ready_sync[0], 1'b1};
  end

  assign last_read = vfy && !din && row == 2'd3;

  // sequence the strobes of a pass
  always_ff @(posedge clk or negedge pass_n) begin
    if (!pass_n) begin
      state <= IDLE;
      rd    <= 1'b0;
    end else begin
      case (state)
        IDLE:    if (!valid) state <= STROBE;
        STROBE:  begin rd <= 1'b1; state <= RELEASE; end
        RELEASE: begin rd <= 1'b0; state <= ACCESS; end
        ACCESS:  state <= SAMPLE;
        SAMPLE:  if (last_read) state <= IDLE; else state <= STROBE;
        default: state <= IDLE;
      endcase
    end
  end

  // combine a row's two verify reads with its normal read
  assign normal_row = normal[8 * row +: 8];
  assign margin_row = (verify_one ^ normal_row) | ~(dout ^ normal_row);

  // set up each read and keep its result
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      row        <= '0;
      din        <= 1'b0;
      vfy        <= 1'b0;
      msel       <= 2'b00;
      valid      <= 1'b0;
      normal     <= '0;
      margin     <= '0;
      verify_one <= '0;
      any_blown  <= 1'b0;
    end else if (state == IDLE && !valid && pass_n) begin
      row        <= '0;
      din        <= 1'b0;
      vfy        <= 1'b0;
      msel       <= 2'b00;
      any_blown  <= 1'b0;
    end else if (state == SAMPLE) begin
      if (!vfy) begin
        normal[8 * row +: 8] <= dout;
        if (row == 2'd3) begin
          vfy  <= 1'b1;
          msel <= DRIFT_MARGIN;
          din  <= 1'b1;
        end
        row <= row + 2'd1;
      end else if (din) begin
        verify_one <= dout;
        din      <= 1'b0;
      end else begin
        margin[8 * row +: 8] <= margin_row;
        any_blown <= any_blown | (|verify_one) | (|dout);
        din <= 1'b1;
        row <= row + 2'd1;

        // leave the pins at a normal read of row 0 after the last read
        if (last_read) begin
          valid <= 1'b1;
          din   <= 1'b0;
          vfy   <= 1'b0;
          msel  <= 2'b00;
        end
      end
    end
  end

endmodule
