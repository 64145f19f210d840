// ══════════════════════════════════════════════════════════════════════════
// alc_pulse_count.sv
// Ramp pulses counted in Gray code, crossed into clk
// ══════════════════════════════════════════════════════════════════════════
`timescale 1ns/1ps

module alc_pulse_count (
  input  logic       clk,
  input  logic       rst_n,        // synchronised reset, for both domains
  input  logic       pulse,
  output logic [3:0] pulses        // new pulses since the last clock
);

  // Four bits hold 15 pulses a clock; the one-shot repeats at most about 8.
  logic [3:0] gray;
  logic [3:0] gray_meta;
  logic [3:0] gray_sync;
  logic [3:0] bin_sync;
  logic [3:0] bin_last;

  function automatic logic [3:0] gray_to_bin(input logic [3:0] g);
    gray_to_bin[3] = g[3];
    gray_to_bin[2] = g[3] ^ g[2];
    gray_to_bin[1] = g[3] ^ g[2] ^ g[1];
    gray_to_bin[0] = g[3] ^ g[2] ^ g[1] ^ g[0];
  endfunction

  function automatic logic [3:0] bin_to_gray(input logic [3:0] b);
    bin_to_gray = b ^ (b >> 1);
  endfunction

  // Gray counter on the pulse edge
  // The counter takes the synchronised reset, which has an edge at the first
  // clock of a reset held low from time zero. The raw reset has none then,
  // and in darkness no pulse comes either, so a simulation would keep the
  // counter unknown although the flip-flop's reset is a level. Release is
  // asynchronous to pulse, but the first count from zero moves one bit, so a
  // pulse at the release is counted once or not at all.
  always_ff @(posedge pulse or negedge rst_n) begin
    if (!rst_n) gray <= 4'd0;
    else        gray <= bin_to_gray(gray_to_bin(gray) + 4'd1);
  end

  // Crossing into clk
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      gray_meta <= 4'd0;
      gray_sync <= 4'd0;
      bin_last  <= 4'd0;
    end else begin
      gray_meta <= gray;
      gray_sync <= gray_meta;
      bin_last  <= bin_sync;
    end
  end

  // Pulses since the last clock
  assign bin_sync = gray_to_bin(gray_sync);
  assign pulses   = bin_sync - bin_last;

endmodule
