// ══════════════════════════════════════════════════════════════════════════
// tb_reset.sv
// Reset test of alc_ctrl with unknown inputs
// ══════════════════════════════════════════════════════════════════════════
`timescale 1ns/1ps

module tb_reset;

  localparam real TCLK = 1.0e9 / 32768.0;

  // ─── Reset from an edge ──────────────────────────────────────────────────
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

  // The outputs of the blocks inside alc_ctrl are checked as well. An
  // unknown pulse count only steers if statements, which Icarus takes as
  // false, so the control's own outputs stay known while it ignores pulses.
  wire [52:0] outputs = {seli, selo, tm, code, count, n32, valid, under, over,
                         code_refused, pulse_out, dut.pulses, dut.setting_sync};

  // ─── Power-on reset ──────────────────────────────────────────────────────
  // rst_n is low from time zero and never has an edge, as a power-on reset
  // holds it. Every other input is left unknown.
  logic        cold_clk   = 1'b0;
  logic        cold_rst_n = 1'b0;
  logic        cold_pulse;
  logic        cold_ramps32;
  logic        cold_test_mode;
  logic [3:0]  cold_test_code;

  wire  [4:0]  cold_seli;
  wire  [6:0]  cold_selo;
  wire         cold_tm;
  wire  [3:0]  cold_code;
  wire  [15:0] cold_count;
  wire         cold_n32;
  wire         cold_valid;
  wire         cold_under;
  wire         cold_over;
  wire         cold_code_refused;
  wire         cold_pulse_out;

  alc_ctrl cold (
    .clk          (cold_clk),
    .rst_n        (cold_rst_n),
    .pulse        (cold_pulse),
    .ramps32      (cold_ramps32),
    .test_mode    (cold_test_mode),
    .test_code    (cold_test_code),
    .seli         (cold_seli),
    .selo         (cold_selo),
    .tm           (cold_tm),
    .code         (cold_code),
    .count        (cold_count),
    .n32          (cold_n32),
    .valid        (cold_valid),
    .under        (cold_under),
    .over         (cold_over),
    .code_refused (cold_code_refused),
    .pulse_out    (cold_pulse_out)
  );

  wire [52:0] cold_outputs = {cold_seli, cold_selo, cold_tm, cold_code, cold_count,
                              cold_n32, cold_valid, cold_under, cold_over,
                              cold_code_refused, cold_pulse_out, cold.pulses,
                              cold.setting_sync};

  always #(TCLK / 2.0) cold_clk = ~cold_clk;

  // ─── Output check ────────────────────────────────────────────────────────
  int unknown      = 0;
  int unknown_edge = 0;
  int unknown_cold = 0;
  int seed         = 1234;
  int lines_left   = 200;

  // bits 52:10 are the ports of alc_ctrl, 9:6 the pulse count, 5:0 the settings
  function automatic int unknown_bits(input logic [52:0] vector, input string where);
    int n = 0;
    for (int i = 0; i < 53; i++) begin
      if (vector[i] !== 1'b0 && vector[i] !== 1'b1) begin
        n++;
        if (lines_left > 0)
          $display("UNKNOWN %0t ns [%s] output bit %0d is %b", $realtime, where, i, vector[i]);
        lines_left--;
      end
    end
    return n;
  endfunction

  task automatic check(input string where);
    unknown_edge += unknown_bits(outputs, where);
  endtask

  task automatic check_cold(input string where);
    unknown_cold += unknown_bits(cold_outputs, where);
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

  // ─── Reset from an edge ──────────────────────────────────────────────────
  task automatic edge_case;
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
  endtask

  // ─── Power-on reset ──────────────────────────────────────────────────────
  // Before the first clock edge no flip-flop has seen an event, so the
  // outputs are checked 1 ns after every clock edge from the first rising
  // one onward: 32 clocks in reset, 4 with the inputs settled, then 4000
  // clocks after release with a ramp pulse every 64.3 clocks.
  int cold_results = 0;
  int cold_counted = 0;

  always @(posedge cold_clk) begin
    #1;
    if (cold_valid === 1'b1) cold_results++;
    if (cold_valid === 1'b1 && cold_under === 1'b0 && cold_over === 1'b0) cold_counted++;
  end

  task automatic cold_case;
    @(posedge cold_clk);
    repeat (64) begin
      #1 check_cold("power-on reset, inputs unknown");
      @(cold_clk);
    end

    cold_pulse     = 1'b0;
    cold_ramps32   = 1'b0;
    cold_test_mode = 1'b0;
    cold_test_code = 4'd0;
    repeat (8) begin
      #1 check_cold("power-on reset, inputs settled");
      @(cold_clk);
    end

    @(negedge cold_clk);
    cold_rst_n = 1'b1;
    fork
      repeat (4000 * 2) begin
        @(cold_clk);
        #1 check_cold("after power-on reset, pulses arriving");
      end
      forever begin
        #(64.3 * TCLK - 2000.0) cold_pulse = 1'b1;
        #(2000.0)               cold_pulse = 1'b0;
      end
    join_any
    disable fork;
    $display("  power-on reset: %0d results after release, %0d of them counts",
             cold_results, cold_counted);
  endtask

  // ─── Run ─────────────────────────────────────────────────────────────────
  initial begin
    fork
      edge_case();
      cold_case();
    join
    unknown = unknown_edge + unknown_cold;
    $display("case reset from an edge: %0d unknown output bits", unknown_edge);
    $display("case power-on reset: %0d unknown output bits", unknown_cold);
    $display("logic.unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
