// reader reset stub case

module tolfuse_boot (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        ready,
    input  logic [7:0]  dout,
    output logic [4:0]  a,
    output logic        din,
    output logic        pgm,
    output logic        rd,
    output logic        vfy,
    output logic [1:0]  msel,
    output logic        valid,
    output logic [31:0] trim_word,
    output logic [31:0] margin_mask,
    output logic        blank
);

  logic [7:0] held;

  assign a = '0;
  assign din = 1'b0;
  assign pgm = 1'b0;
  assign vfy = 1'b0;
  assign msel = 2'b00;
  assign trim_word = {4{held}};
  assign margin_mask = '0;
  assign blank = 1'b0;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      held  <= '0;
      valid <= 1'b0;
    end else begin
      held  <= dout;
      valid <= ready;
    end
  end

  // RD has no reset, so it is unknown until the first clock edge
  always_ff @(posedge clk) rd <= ready;

endmodule
