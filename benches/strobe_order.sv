// tolfuse strobe order watcher

`timescale 1ns/1ps

// A, DIN, VFY and MSEL must stand one clock before every PGM or RD rising edge and stay
// until one clock after its falling edge. Each process judges only from the times that the
// others have recorded, never from the present level of a signal, so a move in the same
// time step as an edge is counted exactly once whichever process runs first.
module strobe_order #(
    parameter real CLOCK_NS = 100.0,
    parameter real SLACK_NS = 0.001,
    parameter string BENCH = "strobe_order"
) (
    input logic       watching,
    input logic [4:0] a,
    input logic       din,
    input logic       vfy,
    input logic [1:0] msel,
    input logic       pgm,
    input logic       rd
);

  integer violations = 0;
  integer strobes = 0;
  real    last_change = -1.0e12;
  real    pgm_rise = -1.0e12, pgm_fall = -1.0e12;
  real    rd_rise = -1.0e12, rd_fall = -1.0e12;

  function automatic logic inside_strobe();
    return pgm_rise > pgm_fall || rd_rise > rd_fall ||
           $realtime < pgm_fall + CLOCK_NS - SLACK_NS || $realtime < rd_fall + CLOCK_NS - SLACK_NS;
  endfunction

  task automatic rising(input string name);
    strobes = strobes + 1;
    if (watching && $realtime - last_change < CLOCK_NS - SLACK_NS) begin
      violations = violations + 1;
      $display("%s: %0.1f ns: %s rose %0.1f ns after A, DIN, VFY or MSEL moved", BENCH, $realtime, name,
               $realtime - last_change);
    end
  endtask

  always @(a or din or vfy or msel) begin
    if (watching && inside_strobe()) begin
      violations = violations + 1;
      $display("%s: %0.1f ns: A, DIN, VFY or MSEL moved during a strobe or within a clock after it",
               BENCH, $realtime);
    end
    last_change = $realtime;
  end

  always @(posedge pgm) begin
    if (pgm === 1'b1) begin
      rising("PGM");
      pgm_rise = $realtime;
    end
  end

  always @(posedge rd) begin
    if (rd === 1'b1) begin
      rising("RD");
      rd_rise = $realtime;
    end
  end

  always @(negedge pgm) begin
    if (pgm === 1'b0)
      pgm_fall = $realtime;
  end

  always @(negedge rd) begin
    if (rd === 1'b0)
      rd_fall = $realtime;
  end

endmodule
