// ══════════════════════════════════════════════════════════════════════════
// alc_top.sv
// Model and conversion control joined for the tester
// ══════════════════════════════════════════════════════════════════════════
`timescale 1ns/1ps

module alc_top;

  localparam realtime HALF_PERIOD = 15258.789;  // 32.768 kHz

  // ─── Tester side ─────────────────────────────────────────────────────────
  real        pd        = 0.0;
  real        itest     = 0.0;
  logic       clk       = 1'b0;
  logic       rst_n     = 1'b1;
  logic       ramps32   = 1'b0;
  logic       test_mode = 1'b0;
  logic [3:0] test_code = 4'd0;

  always #(HALF_PERIOD) clk = ~clk;

  // ─── Core and control ────────────────────────────────────────────────────
  logic [4:0]  seli;
  logic [6:0]  selo;
  logic        tm;
  logic        pulse;
  logic [3:0]  code;
  logic [15:0] count;
  logic        n32;
  logic        valid;
  logic        under;
  logic        over;
  logic        code_refused;
  logic        pulse_out;

  alc_model core (
    .pd    (pd),
    .itest (itest),
    .seli  (seli),
    .selo  (selo),
    .tm    (tm),
    .pulse (pulse)
  );

  alc_ctrl control (
    .clk          (clk),
    .rst_n        (rst_n),
    .pulse        (pulse),
    .ramps32      (ramps32),
    .test_mode    (test_mode),
    .test_code    (test_code),
    .seli         (seli),
    .selo         (selo),
    .tm           (tm),
    .code         (code),
    .count        (count),
    .n32          (n32),
    .valid        (valid),
    .under        (under),
    .over         (over),
    .code_refused (code_refused),
    .pulse_out    (pulse_out)
  );

endmodule
