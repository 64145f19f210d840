// ══════════════════════════════════════════════════════════════════════════
// tb_reset.sv
// Reset test of alc_ctrl with unknown inputs
// ══════════════════════════════════════════════════════════════════════════
`timescale 1ns/1ps

module tb_reset;

  localparam real TCLK = 1.0e9 / 32768.0;

  logic        clk;
  logic        rst_n;
  logic        pulse;
  logic        ramps32;
  logic        test_mode;
  logic [3:0]  test_code;

  wire  [4:0]  seli;
  wire  [6:0]  selo;
  wire         tm;
  wire  [3:0]  code;
  wire  [15:0] count;
  wire         n32;
  wire         valid;
  wire         under;
  wire         over;
  wire         code_refused;
  wire         pulse_out;

  alc_ctrl dut (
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

  wire [42:0] outputs = {seli, selo, tm, code, count, n32, valid, under, over,
                         code_refused, pulse_out};

  int unknown = 0;
  int seed    = 1234;

  // ─── Output check ────────────────────────────────────────────────────────
  task automatic check(input string where);
    for (int i = 0; i < 43; i++) begin
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) begin
        unknown++;
        $display("UNKNOWN %0t ns [%s] output bit %0d is %b", $realtime, where, i, outputs[i]);
      end
    end
  endtask

  task automatic inputs_unknown;
    clk       = 1'bx;
    pulse     = 1'bx;
    ramps32   = 1'bx;
    test_mode = 1'bx;
    test_code = 4'bxxxx;
  endtask

  task automatic inputs_random;
    pulse     = $random(seed);
    ramps32   = $random(seed);
    test_mode = $random(seed);
    test_code = $random(seed);
  endtask

  initial begin
    // power-up: everything unknown, then reset
    inputs_unknown();
    rst_n = 1'bx;
    #(TCLK);
    rst_n = 1'b0;
    #1;
    check("reset, inputs unknown");

    // clock running, inputs random, reset held
    clk = 1'b0;
    repeat (64) begin
      inputs_random();
      #(TCLK / 2.0) clk = 1'b1;
      #1 check("reset, clock and random inputs");
      #(TCLK / 2.0 - 1.0) clk = 1'b0;
      check("reset, clock and random inputs");
    end

    // clock unknown while in reset
    repeat (8) begin
      clk   = 1'bx;
      pulse = 1'bx;
      #(TCLK / 2.0);
      check("reset, clock unknown");
      inputs_random();
      clk = 1'b1;
      #(TCLK / 2.0);
      check("reset, clock high");
    end

    // running with random inputs, then reset with inputs unknown
    rst_n = 1'b1;
    clk   = 1'b0;
    repeat (3000) begin
      pulse     = $random(seed);
      ramps32   = ($random(seed) % 50 == 0) ? ~ramps32 : ramps32;
      test_mode = ($random(seed) % 80 == 0) ? ~test_mode : test_mode;
      #(TCLK / 2.0) clk = 1'b1;
      #(TCLK / 2.0) clk = 1'b0;
    end
    #(TCLK / 4.0);
    inputs_unknown();
    rst_n = 1'b0;
    #1;
    check("reset from running, inputs unknown");
    #(TCLK);
    check("reset from running, inputs unknown");

    $display("logic.unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
