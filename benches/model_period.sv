// ══════════════════════════════════════════════════════════════════════════
// model_period.sv
// Model pulse period at one code and current
// ══════════════════════════════════════════════════════════════════════════
`timescale 1ns/1ps

module model_period;

  real        pd;
  real        itest;
  logic [4:0] seli;
  logic [6:0] selo;
  logic       tm;
  wire        pulse;

  alc_model core (
    .pd    (pd),
    .itest (itest),
    .seli  (seli),
    .selo  (selo),
    .tm    (tm),
    .pulse (pulse)
  );

  real rises [0:3];
  int  seen = 0;
  int  code;

  // ─── Stimulus ────────────────────────────────────────────────────────────
  initial begin
    if (!$value$plusargs("code=%d", code)) code = 6;
    if (!$value$plusargs("current=%f", pd)) pd = 1.6e-9;
    itest = 0.0;
    tm    = 1'b0;
    seli  = (code > 7) ? (5'b11111 >> (12 - code)) : 5'd0;
    selo  = (code < 7) ? (7'b1111111 >> code) : 7'd0;
    #(1.0e9);
    $display("error: fewer than four pulses in one second");
    $fatal(1);
  end

  // ─── Periods ─────────────────────────────────────────────────────────────
  // The last of three periods, so that the start from vres has passed
  always @(posedge pulse) begin
    rises[seen] = $realtime;
    seen++;
    if (seen == 4) begin
      $display("period_us = %.9g", (rises[3] - rises[2]) * 1.0e-3);
      $finish;
    end
  end

endmodule
