// ══════════════════════════════════════════════════════════════════════════
// alc_sync.sv
// Two-flop synchroniser for slow inputs
// ══════════════════════════════════════════════════════════════════════════
`timescale 1ns/1ps

module alc_sync #(
  parameter int WIDTH = 1
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic [WIDTH-1:0] d,
  output logic [WIDTH-1:0] q
);

  logic [WIDTH-1:0] stage;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      stage <= '0;
      q     <= '0;
    end else begin
      stage <= d;
      q     <= stage;
    end
  end

endmodule
