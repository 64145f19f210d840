// ══════════════════════════════════════════════════════════════════════════
// alc_ctrl.sv
// Autoranging and reciprocal counting for the ALC
// ══════════════════════════════════════════════════════════════════════════
`timescale 1ns/1ps

module alc_ctrl #(
  // Hold-off in ramps after a restart, ten bits a range code, k = 0 rightmost
  parameter logic [129:0] HOLDOFF      = {10'd1,   10'd1,   10'd1,   10'd2,
                                          10'd4,   10'd7,   10'd13,  10'd26,
                                          10'd52,  10'd104, 10'd207, 10'd414,
                                          10'd828},
  // Hold-off after a change of mode or of input units, ten time constants
  // of the gate at the fast window edge, from the model's tau at the slow
  // corner
  parameter logic [129:0] HOLDOFF_LONG = {10'd2,   10'd3,   10'd5,   10'd8,
                                          10'd14,  10'd23,  10'd40,  10'd69,
                                          10'd118, 10'd204, 10'd353, 10'd610,
                                          10'd979}
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        pulse,
  input  logic        ramps32,
  input  logic        test_mode,
  input  logic [3:0]  test_code,
  output logic [4:0]  seli,
  output logic [6:0]  selo,
  output logic        tm,
  output logic [3:0]  code,
  output logic [15:0] count,
  output logic        n32,
  output logic        valid,
  output logic        under,
  output logic        over,
  output logic        code_refused,
  output logic        pulse_out
);

  localparam logic [3:0] K_RESET   = 4'd7;
  localparam logic [3:0] K_MAX     = 4'd12;
  localparam logic [3:0] K_OUTPUT  = 4'd7;    // highest code on one input unit
  localparam logic [7:0] FAST      = 8'd32;   // shortest period in the window
  localparam logic [7:0] SLOW      = 8'd128;  // longest period in the window, included
  localparam logic [1:0] BLANK     = 2'd2;    // crossing latency in clocks

  // ─── Reset release ───────────────────────────────────────────────────────
  logic [1:0] rst_pipe;
  logic       rst_sync_n;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) rst_pipe <= 2'b00;
    else        rst_pipe <= {rst_pipe[0], 1'b1};
  end

  assign rst_sync_n = rst_pipe[1];

  // ─── Pulse crossing ──────────────────────────────────────────────────────
  logic [3:0] pulses;

  alc_pulse_count pulse_count (
    .clk    (clk),
    .rst_n  (rst_sync_n),
    .pulse  (pulse),
    .pulses (pulses)
  );

  // ─── Setting inputs ──────────────────────────────────────────────────────
  // A setting is taken only once it has read the same for two clocks, so
  // that bits of test_code arriving on different clocks never pass a
  // code that was not asked for to the mirror.
  logic [5:0] setting_sync;
  logic [5:0] setting_prev;
  logic       stable;
  logic       ramps32_sync;
  logic       test_mode_sync;
  logic [3:0] test_code_sync;

  alc_sync #(.WIDTH(6)) setting_crossing (
    .clk   (clk),
    .rst_n (rst_sync_n),
    .d     ({ramps32, test_mode, test_code}),
    .q     (setting_sync)
  );

  always_ff @(posedge clk or negedge rst_sync_n) begin
    if (!rst_sync_n) setting_prev <= 6'd0;
    else             setting_prev <= setting_sync;
  end

  assign stable         = (setting_sync == setting_prev);
  assign ramps32_sync   = setting_sync[5];
  assign test_mode_sync = setting_sync[4];
  assign test_code_sync = setting_sync[3:0];

  // ─── State ───────────────────────────────────────────────────────────────
  logic [3:0]  k,        k_next;
  logic        n32_q,    n32_next;        // latched ramps32
  logic        tm_next;                   // tm is the latched test mode
  logic [3:0]  tcode_q,  tcode_next;      // latched test_code
  logic [7:0]  timer,    timer_next;      // clocks since the last pulse
  logic [10:0] hold,     hold_next;       // pulses still held off
  logic [1:0]  blank,    blank_next;
  logic        busy,     busy_next;       // conversion running
  logic [5:0]  ramp,     ramp_next;       // ramps done in this conversion
  logic [15:0] sum,      sum_next;        // clocks over those ramps

  logic        valid_next;
  logic        under_next;
  logic        over_next;
  logic [15:0] count_next;
  logic [3:0]  code_next;
  logic        n32_out_next;

  // ─── Next state ──────────────────────────────────────────────────────────
  logic        ramps32_in;
  logic        test_mode_in;
  logic [3:0]  test_code_in;
  logic        mode_change;
  logic        seen;
  logic        judged;
  logic [7:0]  period;
  logic        restart;
  logic        extended;
  logic [3:0]  forced;

  always_comb begin
    // settings
    ramps32_in   = stable ? ramps32_sync   : n32_q;
    test_mode_in = stable ? test_mode_sync : tm;
    test_code_in = stable ? test_code_sync : tcode_q;
    mode_change  = (test_mode_in != tm) || (test_code_in != tcode_q);
    forced       = (test_code_in > K_MAX) ? K_MAX : test_code_in;

    // defaults
    k_next       = k;
    n32_next     = ramps32_in;
    tm_next      = test_mode_in;
    tcode_next   = test_code_in;
    timer_next   = timer + 8'd1;
    hold_next    = hold;
    blank_next   = (blank != 2'd0) ? blank - 2'd1 : 2'd0;
    busy_next    = busy && (ramps32_in == n32_q);
    ramp_next    = ramp;
    sum_next     = sum;
    valid_next   = 1'b0;
    under_next   = under;
    over_next    = over;
    count_next   = count;
    code_next    = code;
    n32_out_next = n32;
    restart      = 1'b0;
    judged       = 1'b0;
    period       = timer;
    seen         = (pulses != 4'd0) && (blank == 2'd0);

    if (mode_change) begin
      // mode change
      if (test_mode_in) k_next = forced;
      busy_next = 1'b0;
      restart   = 1'b1;
    end else if (timer > SLOW) begin
      // timeout
      // The hold-off restarts here even where k cannot fall (k = 0, test
      // mode), because after darkness the gate is still far from settled.
      busy_next = 1'b0;
      restart   = 1'b1;
      if (!tm && k != 4'd0) begin
        k_next = k - 4'd1;
      end else begin
        valid_next   = 1'b1;
        under_next   = 1'b1;
        over_next    = 1'b0;
        count_next   = 16'd0;
        code_next    = k;
        n32_out_next = n32_q;
      end
    end else if (seen) begin
      // pulse
      // Fast ramps inside the hold-off count toward it. Restarting on them
      // would keep a bright input at its range for ever.
      timer_next = 8'd1;
      judged     = ({7'd0, pulses} > hold);
      hold_next  = (hold > {7'd0, pulses}) ? hold - {7'd0, pulses} : 11'd0;
      period     = (pulses == 4'd1) ? timer : 8'd0;

      if (judged && period < FAST) begin
        // too fast
        busy_next = 1'b0;
        restart   = 1'b1;
        if (!tm && k != K_MAX) begin
          k_next = k + 4'd1;
        end else begin
          valid_next   = 1'b1;
          under_next   = 1'b0;
          over_next    = 1'b1;
          count_next   = {8'd0, period};
          code_next    = k;
          n32_out_next = n32_q;
        end
      end else if (judged && busy_next) begin
        // ramp of a conversion
        ramp_next = ramp + 6'd1;
        sum_next  = sum + {8'd0, period};
        if (ramp_next == (n32_q ? 6'd32 : 6'd4)) begin
          valid_next   = 1'b1;
          under_next   = 1'b0;
          over_next    = 1'b0;
          count_next   = sum_next;
          code_next    = k;
          n32_out_next = n32_q;
          ramp_next    = 6'd0;
          sum_next     = 16'd0;
        end
      end else if (judged) begin
        // conversion start
        busy_next = 1'b1;
        ramp_next = 6'd0;
        sum_next  = 16'd0;
      end
    end

    // A change of input units moves the mirror gain by a factor of two, and a
    // change of mode puts the test pin's charge on the gate, so both wait out
    // the long table. Output groups and timeouts that keep k take the short one.
    extended = mode_change || (k_next != k && (k > K_OUTPUT || k_next > K_OUTPUT));

    if (restart) begin
      hold_next  = holdoff(k_next, extended);
      blank_next = BLANK;
      timer_next = 8'd1;
    end
  end

  // ─── Registers ───────────────────────────────────────────────────────────
  always_ff @(posedge clk or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      k            <= K_RESET;
      n32_q        <= 1'b0;
      tm           <= 1'b0;
      tcode_q      <= 4'd0;
      timer        <= 8'd1;
      hold         <= holdoff(K_RESET, 1'b0);
      blank        <= BLANK;
      busy         <= 1'b0;
      ramp         <= 6'd0;
      sum          <= 16'd0;
      valid        <= 1'b0;
      under        <= 1'b0;
      over         <= 1'b0;
      count        <= 16'd0;
      code         <= K_RESET;
      n32          <= 1'b0;
      code_refused <= 1'b0;
      seli         <= 5'd0;
      selo         <= 7'd0;
    end else begin
      k            <= k_next;
      n32_q        <= n32_next;
      tm           <= tm_next;
      tcode_q      <= tcode_next;
      timer        <= timer_next;
      hold         <= hold_next;
      blank        <= blank_next;
      busy         <= busy_next;
      ramp         <= ramp_next;
      sum          <= sum_next;
      valid        <= valid_next;
      under        <= under_next;
      over         <= over_next;
      count        <= count_next;
      code         <= code_next;
      n32          <= n32_out_next;
      code_refused <= tm_next && (tcode_next > K_MAX);
      seli         <= select_in(k_next);
      selo         <= select_out(k_next);
    end
  end

  // ─── Hold-off table ──────────────────────────────────────────────────────
  // The pulse that ends the ramp in progress at a restart is counted as well,
  // because that ramp is only part of a period.
  function automatic logic [10:0] holdoff(input logic [3:0] range, input logic long_table);
    holdoff = {1'b0, long_table ? HOLDOFF_LONG[10 * range +: 10]
                                : HOLDOFF[10 * range +: 10]} + 11'd1;
  endfunction

  // ─── Mirror selects ──────────────────────────────────────────────────────
  function automatic logic [4:0] select_in(input logic [3:0] range);
    case (range)
      4'd8:    select_in = 5'b00001;
      4'd9:    select_in = 5'b00011;
      4'd10:   select_in = 5'b00111;
      4'd11:   select_in = 5'b01111;
      4'd12:   select_in = 5'b11111;
      default: select_in = 5'b00000;
    endcase
  endfunction

  function automatic logic [6:0] select_out(input logic [3:0] range);
    case (range)
      4'd0:    select_out = 7'b1111111;
      4'd1:    select_out = 7'b0111111;
      4'd2:    select_out = 7'b0011111;
      4'd3:    select_out = 7'b0001111;
      4'd4:    select_out = 7'b0000111;
      4'd5:    select_out = 7'b0000011;
      4'd6:    select_out = 7'b0000001;
      default: select_out = 7'b0000000;
    endcase
  endfunction

  // ─── Test pulse output ───────────────────────────────────────────────────
  assign pulse_out = pulse & tm;

endmodule
