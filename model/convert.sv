// ══════════════════════════════════════════════════════════════════════════
// convert.sv
// One conversion from reset on the model
// ══════════════════════════════════════════════════════════════════════════
`timescale 1ns/1ps

module convert;

  localparam realtime HALF_PERIOD = 15258.789;  // 32.768 kHz
  localparam real     LIMIT_S     = 20.0;

  real        pd;
  real        itest   = 0.0;
  logic       clk     = 1'b0;
  logic       rst_n   = 1'b0;
  logic       ramps32 = 1'b0;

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

  always #(HALF_PERIOD) clk = ~clk;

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
    .test_mode    (1'b0),
    .test_code    (4'd0),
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

  // ─── Conversion ──────────────────────────────────────────────────────────
  // The gate starts from its power-up value, so at low currents the first
  // result comes seconds after reset, as on silicon.
  real ideal;
  int  results;
  int  seen = 0;

  initial begin
    if (!$value$plusargs("current=%f", pd)) pd = 0.9e-9;
    if (!$value$plusargs("ramps32=%d", ramps32)) ramps32 = 1'b0;
    if (!$value$plusargs("results=%d", results)) results = 1;
    #(4.0 * HALF_PERIOD);
    rst_n = 1'b1;
    #(LIMIT_S * 1.0e9);
    $display("error: no valid result within %.0f s", LIMIT_S);
    $fatal(1);
  end

  always @(posedge clk) begin
    if (valid && !under && !over) begin
      ideal = (n32 ? 32.0 : 4.0) * 10.0e-12 * 0.5 / (pd * 2.0 ** (7 - int'(code))) * 32768.0;
      $display("current %.4g A: code %0d, count %0d, n32 %b, under %b, over %b, %.1f ms after reset",
               pd, code, count, n32, under, over, $realtime * 1.0e-6);
      $display("count against C Vref / (2^(7-k) I) with 10 pF and 0.5 V: %+.2f %%",
               (count / ideal - 1.0) * 100.0);
      seen = seen + 1;
      if (seen == results) $finish;
    end
  end

endmodule
