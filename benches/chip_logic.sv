// ══════════════════════════════════════════════════════════════════════════
// chip_logic.sv
// Conversion control with the microcontroller's clock and reset
// ══════════════════════════════════════════════════════════════════════════
`timescale 1ns/1ps

module chip_logic (
  input  logic       pulse,
  output logic [4:0] seli,
  output logic [6:0] selo,
  output logic       tm,
  output logic       done
);

  // ─── Clock and reset ─────────────────────────────────────────────────────
  // Both are made here rather than in the analog deck. A clock source there
  // puts four breakpoints in every period, each followed by short steps,
  // and it reaches no analog block. The reset falls at 1 us so that the
  // asynchronous reset sees an edge, and is released at 100 us.
  localparam realtime HALF_PERIOD = 1.0e9 / 32768.0 / 2.0;

  logic clk   = 1'b0;
  logic rst_n = 1'b1;

  initial begin
    #1000  rst_n = 1'b0;
    #99000 rst_n = 1'b1;
  end

  initial begin
    #10000;
    forever begin
      clk = 1'b1;
      #HALF_PERIOD clk = 1'b0;
      #HALF_PERIOD;
    end
  end

  // ─── Control ─────────────────────────────────────────────────────────────
  logic        valid;
  logic [3:0]  code;
  logic [15:0] count;
  logic        n32;
  logic        under;
  logic        over;
  logic        code_refused;
  logic        pulse_out;

  alc_ctrl control (
    .clk          (clk),
    .rst_n        (rst_n),
    .pulse        (pulse),
    .ramps32      (1'b0),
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

  // ─── Record ──────────────────────────────────────────────────────────────
  // ngspice ends the run on done, without $finish, so every line is flushed.
  // done rises on the clock that writes the first result.
  integer record;

  initial begin
    record = $fopen("chip_logic.txt", "w");
    done   = 1'b0;
  end

  always @(posedge clk) begin
    if (valid) begin
      done <= 1'b1;
      $fdisplay(record, "result %0t code %0d count %0d n32 %0d under %0d over %0d",
                $time, code, count, n32, under, over);
      $fflush(record);
    end
  end

  always @(seli or selo) begin
    $fdisplay(record, "selects %0t seli %b selo %b", $time, seli, selo);
    $fflush(record);
  end

  always @(posedge pulse) begin
    $fdisplay(record, "pulse %0t", $time);
    $fflush(record);
  end

endmodule
