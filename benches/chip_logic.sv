// ══════════════════════════════════════════════════════════════════════════
// chip_logic.sv
// Conversion control as the chip bench drives it
// ══════════════════════════════════════════════════════════════════════════
`timescale 1ns/1ps

module chip_logic (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       pulse,
  output logic [4:0] seli,
  output logic [6:0] selo,
  output logic       tm,
  output logic       done
);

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
