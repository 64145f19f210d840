// ══════════════════════════════════════════════════════════════════════════
// tb_alc.sv
// Self-checking bench of alc_ctrl around the core model
// ══════════════════════════════════════════════════════════════════════════
`timescale 1ns/1ps

module tb_alc;

  // ─── Constants ───────────────────────────────────────────────────────────
  localparam real TCLK    = 1.0e9 / 32768.0;   // ns
  localparam real TCLK_S  = 1.0 / 32768.0;     // s
  localparam real SETTLED = 1.0e-4;            // gate error taken as settled
  localparam real TAUS    = 16.0;              // time constants after a light change
  localparam real SPREAD  = 0.003;             // first result against settled
  localparam real MARGIN  = 1.25;              // on ramps of an unsettled gate
  localparam int  TIMEOUT = 2 * 130;           // clocks, one late pulse included
  localparam int  K_UNITS = 7;                 // above it k switches input units

  // ─── Design and model ────────────────────────────────────────────────────
  logic        clk       = 1'b0;
  logic        rst_n     = 1'b0;
  logic        ramps32   = 1'b0;
  logic        test_mode = 1'b0;
  logic [3:0]  test_code = 4'd0;
  logic        burst     = 1'b0;
  logic        stuck     = 1'b0;
  real         pd        = 16.0e-12;
  real         itest     = 0.0;

  wire         ramp_end;
  wire         pulse = ramp_end | burst | stuck;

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

  alc_model model (
    .pd    (pd),
    .itest (itest),
    .seli  (seli),
    .selo  (selo),
    .tm    (tm),
    .pulse (ramp_end)
  );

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

  always #(TCLK / 2.0) clk = ~clk;

  // ─── Failures ────────────────────────────────────────────────────────────
  int    failures       = 0;
  int    failures_start = 0;
  int    cases          = 0;
  int    cases_failed   = 0;
  int    bad_start      = 0;
  string scenario       = "none";

  // The Gray count wraps beyond 15 pulses a clock, which the one-shot's
  // fastest repeat never reaches, so the stimulus is held to that.
  int pulses_in_clock = 0;
  int busiest         = 0;

  always @(posedge pulse) pulses_in_clock++;

  always @(posedge clk) begin
    if (pulses_in_clock > busiest) busiest = pulses_in_clock;
    pulses_in_clock = 0;
  end

  task automatic fail(input string what);
    failures++;
    $display("FAIL %0t ns [%s] %s", $realtime, scenario, what);
  endtask

  task automatic close_scenario;
    if (scenario == "none") return;
    if (busiest > 15)
      fail($sformatf("%0d pulses within one clock, more than the pulse count holds", busiest));
    if (model.bad_selects != bad_start)
      fail($sformatf("selects held no range code %0d times", model.bad_selects - bad_start));
    cases++;
    if (failures == failures_start) begin
      $display("case %s: pass", scenario);
    end else begin
      cases_failed++;
      $display("case %s: FAIL (%0d)", scenario, failures - failures_start);
    end
    scenario = "none";
  endtask

  // ─── Hold-off tables ─────────────────────────────────────────────────────
  // Read from the design, so that bench and design follow the same tables.
  function automatic int holdoff(input int k);
    return dut.HOLDOFF[10 * k +: 10];
  endfunction

  function automatic int holdoff_long(input int k);
    return dut.HOLDOFF_LONG[10 * k +: 10];
  endfunction

  // table in force after a restart into k_to
  function automatic int holdoff_after(input int k_from, input int k_to, input bit mode_moved);
    if (mode_moved || (k_to != k_from && (k_from > K_UNITS || k_to > K_UNITS)))
      return holdoff_long(k_to);
    return holdoff(k_to);
  endfunction

  // ─── Expected periods ────────────────────────────────────────────────────
  // From the model's own parameters: the charge time of C (vth - vres) at the
  // ramp current, plus the dead time at the ramp's slope, in clocks. Above
  // the fastest slope measured the dead time is held at its last value,
  // because the one-shot's pulse and the switch's release do not shrink.
  function automatic real dead_time(input real slope);
    real x;
    real low;
    real high;
    int  j;
    j    = (slope <= model.slope[1]) ? 0 : 1;
    x    = $ln(slope / model.slope[j]) / $ln(model.slope[j + 1] / model.slope[j]);
    x    = (x > 1.0) ? 1.0 : x;
    low  = model.dead[j];
    high = model.dead[j + 1];
    return low + x * (high - low);
  endfunction

  function automatic real period(input int k, input real amps);
    real ramp_current;
    if (k < 0 || k > 12) return 1.0e12;
    ramp_current = model.gain[k] * (amps - model.leak_in[k]) + model.leak_ramp[k];
    if (ramp_current <= 0.0) return 1.0e12;
    return (model.cap[k] * (model.vth - model.vres) / ramp_current
            + dead_time(ramp_current / model.cap[k])) / TCLK_S;
  endfunction

  // photocurrent that gives a period of the given clocks at k
  function automatic real current_for(input int k, input real clocks);
    real low  = $ln(1.0e-15);
    real high = $ln(1.0e-3);
    real middle;
    repeat (200) begin
      middle = 0.5 * (low + high);
      if (period(k, $exp(middle)) > clocks) low = middle; else high = middle;
    end
    return $exp(0.5 * (low + high));
  endfunction

  function automatic real tau_of(input real amps);
    real power;
    power = $ln(model.tau_low / model.tau_high) / $ln(model.i_high / model.i_low);
    return (amps > 0.0) ? model.tau_low * (model.i_low / amps) ** power : 1.0e30;
  endfunction

  // |1/g - 1| of the mirror gain now
  function automatic real gate_error;
    real e;
    e = model.bend * $exp(-($realtime * 1.0e-9 - model.t_last) / model.tau);
    return (e < 0.0) ? -e : e;
  endfunction

  // ─── Light in force ──────────────────────────────────────────────────────
  // Results are held to the settled count once the current into the mirror
  // has been steady for TAUS time constants before the conversion started.
  real     source      = 0.0;
  realtime light_time  = 0;
  bit      check_count = 1'b1;

  always @(pd, itest, tm) begin
    if (((tm === 1'b1) ? itest : pd) != source) begin
      source     = (tm === 1'b1) ? itest : pd;
      light_time = $realtime;
    end
  end

  function automatic bit light_settled(input realtime began);
    return check_count && source > 0.0
           && (began - light_time) * 1.0e-9 > TAUS * tau_of(source);
  endfunction

  // ─── Monitors ────────────────────────────────────────────────────────────
  // Everything is sampled 1 ns after the clock edge that moves the outputs.
  int      k_last       = 7;
  bit      tm_last      = 1'b0;
  int      tcode_last   = 0;
  int      hold_now     = 0;       // hold-off set at the last restart
  realtime t_restart    = 0;
  realtime t_pulse      = 0;
  realtime t_history[0:31];        // recent pulse times, newest at t_next - 1
  int      t_next       = 0;
  realtime t_start      = 0;
  realtime t_edge       = 0;
  int      pulses_since = 0;       // since the last restart of the hold-off
  int      pulses_total = 0;
  int      pulses_last  = 0;       // at the last result
  bit      valid_last   = 1'b0;
  int      first_move   = 0;       // +1 or -1 at the first change of k in normal mode

  int      n_normal = 0, n_under = 0, n_over = 0;
  int      last_count, last_code, last_pulses;
  bit      last_n32;
  bit      last_tm;
  realtime last_valid_time;
  real     last_span;              // s, the result's last four ramps by their pulses

  always @(posedge pulse) begin
    pulses_since++;
    pulses_total++;
    t_pulse = $realtime;
    t_history[t_next % 32] = $realtime;
    t_next++;
  end

  // A pulse takes two to three clocks to cross, so one that came later than
  // three clocks before a timeout was not yet seen and does not count.
  function automatic bit quiet_before(input realtime at);
    realtime t;
    int      n;
    bit      quiet;
    quiet = 1'b1;
    n     = (t_next < 32) ? t_next : 32;
    for (int i = 1; i <= n; i++) begin
      t = t_history[(t_next - i) % 32];
      if (t <= at - 3.0 * TCLK) begin
        quiet = (at - t >= 128.9 * TCLK);
        break;
      end
    end
    return quiet;
  endfunction

  // Time of the last n ramps whose pulses came at least a clock before the
  // edge at, free of the count's quantisation. Where the period is longer
  // than the crossing those are the last ramps of the result's conversion.
  function automatic real ramp_span(input realtime at, input int n);
    int newest;
    newest = t_next - 1;
    while (newest >= 0 && t_next - newest <= 32 && t_history[newest % 32] > at - TCLK) newest--;
    if (newest - n < 0 || t_next - (newest - n) > 32) return 0.0;
    return (t_history[newest % 32] - t_history[(newest - n) % 32]) * 1.0e-9;
  endfunction

  task automatic monitors_clear;
    k_last       = model.k;
    tm_last      = tm;
    tcode_last   = dut.tcode_q;
    hold_now     = holdoff(model.k);
    t_restart    = $realtime;
    pulses_since = 0;
    valid_last   = 1'b0;
    first_move   = 0;
    n_normal     = 0;
    n_under      = 0;
    n_over       = 0;
  endtask

  always @(posedge clk) t_edge = $realtime;

  always @(posedge clk) if (rst_n) begin
    #1;

    // range or mode change
    if (model.k < 0) begin
      fail($sformatf("selects hold no range code: seli=%b selo=%b", seli, selo));
    end else if (model.k != k_last || tm != tm_last || dut.tcode_q != tcode_last) begin : moved
      bit mode_moved;
      mode_moved = (tm != tm_last) || (dut.tcode_q != tcode_last);
      if (!mode_moved && !tm) begin
        if (model.k == k_last + 1) begin
          if (pulses_since < hold_now + 2)
            fail($sformatf("k %0d->%0d after %0d pulses, hold-off needs %0d",
                           k_last, model.k, pulses_since, hold_now + 2));
        end else if (model.k == k_last - 1) begin
          if (t_edge - t_restart < 128.9 * TCLK || !quiet_before(t_edge))
            fail($sformatf("k %0d->%0d before 129 clocks without a pulse",
                           k_last, model.k));
        end else begin
          fail($sformatf("k jumped %0d->%0d", k_last, model.k));
        end
        if (first_move == 0) first_move = (model.k > k_last) ? 1 : -1;
      end
      hold_now     = holdoff_after(k_last, model.k, mode_moved);
      k_last       = model.k;
      tm_last      = tm;
      tcode_last   = dut.tcode_q;
      t_restart    = t_edge;
      pulses_since = (t_pulse > t_edge) ? 1 : 0;
    end

    // result
    if (valid && valid_last) fail("valid high for two clocks");
    valid_last = valid;
    if (valid) begin
      last_count      = count;
      last_code       = code;
      last_n32        = n32;
      last_tm         = tm;
      last_pulses     = pulses_since;
      last_valid_time = $realtime;
      last_span       = ramp_span(t_edge, 4);
      pulses_last     = pulses_total;
      if (code != model.k) fail($sformatf("code %0d but mirror at k = %0d", code, model.k));
      if (under && over)   fail("under and over together");

      if (under) begin
        n_under++;
        if (count != 0)       fail($sformatf("under with count %0d", count));
        if (!tm && code != 0) fail($sformatf("under at k = %0d", code));
        if (t_edge - t_restart < 128.9 * TCLK || !quiet_before(t_edge))
          fail("under before 129 clocks without a pulse");
      end else if (over) begin : over_result
        real p;
        n_over++;
        p = period(code, source);
        if (!tm && code != 12) fail($sformatf("over at k = %0d", code));
        if (pulses_since < hold_now + 2)
          fail($sformatf("over after %0d pulses, hold-off needs %0d",
                         pulses_since, hold_now + 2));
        if (light_settled($realtime - (p + 3.0) * TCLK) && p > 2.0
            && (count > p + 1.0 || count < p - 1.0))
          fail($sformatf("over count %0d, period %.2f", count, p));
      end else begin : normal_result
        real p, ideal, ramps;
        int  n;
        n     = n32 ? 32 : 4;
        p     = period(code, source);
        ideal = n * p;
        ramps = count / p;
        n_normal++;
        if (pulses_since < hold_now + 2 + n)
          fail($sformatf("result after %0d pulses, hold-off and N need %0d",
                         pulses_since, hold_now + 2 + n));
        if (count < 32 * n || count > 128 * n)
          fail($sformatf("count %0d outside the window for N = %0d", count, n));
        if (light_settled($realtime - (ideal + 3.0) * TCLK)) begin
          if (ramps < n - 0.5 || ramps > n + 0.5)
            fail($sformatf("n32 = %b but %.2f ramps counted (count %0d, period %.3f)",
                           n32, ramps, count, p));
          else if (count > ideal + 1.0 + SPREAD * ideal || count < ideal - 1.0 - SPREAD * ideal)
            fail($sformatf("count %0d at k = %0d, N = %0d, settled %.2f",
                           count, code, n, ideal));
        end
      end
      if (under || over) begin
        hold_now     = holdoff(code);
        t_restart    = t_edge;
        pulses_since = (t_pulse > t_edge) ? 1 : 0;
      end
    end

    // refused test code
    if (code_refused !== (tm && dut.tcode_q > 4'd12))
      fail($sformatf("code_refused %b with tm %b code %0d", code_refused, tm, dut.tcode_q));
    if (tm && dut.tcode_q > 4'd12 && model.k != 12)
      fail($sformatf("refused code %0d but k = %0d", dut.tcode_q, model.k));
  end

  // test pulse output
  always @(pulse or tm) begin
    #1;
    if (rst_n && pulse_out !== (pulse & tm))
      fail($sformatf("pulse_out %b with pulse %b tm %b", pulse_out, pulse, tm));
  end

  // ─── Scenario steps ──────────────────────────────────────────────────────
  // The control is held in reset at k = 7 while the light is set, until the
  // mirror gate has settled, so that a case starts from a known gain.
  task automatic begin_scenario(input string name, input real amps, input real test_amps,
                                input bit settle = 1'b1);
    close_scenario();
    rst_n       = 1'b0;
    stuck       = 1'b0;
    burst       = 1'b0;
    check_count = 1'b1;
    ramps32     = 1'b0;
    test_mode   = 1'b0;
    test_code   = 4'd0;
    pd          = amps;
    itest       = test_amps;
    #(5.0 * TCLK);
    if (settle) while (gate_error() > SETTLED) #(100.0e3);
    scenario       = name;
    failures_start = failures;
    bad_start      = model.bad_selects;
    busiest        = 0;
    @(negedge clk);
    rst_n   = 1'b1;
    t_start = $realtime;
    monitors_clear();
  endtask

  task automatic clocks(input int n);
    repeat (n) @(posedge clk);
    #2;
  endtask

  task automatic wait_pulses(input int n);
    repeat (n) @(posedge pulse);
  endtask

  // wait for the given number of results of each kind, fail on timeout
  task automatic wait_results(input int normal, input int und, input int ovr,
                              input int limit, input string what);
    int i;
    for (i = 0; i < limit; i++) begin
      if (n_normal >= normal && n_under >= und && n_over >= ovr) break;
      clocks(1);
    end
    if (i == limit)
      fail($sformatf("%s: %0d/%0d results, %0d/%0d under, %0d/%0d over in %0d clocks",
                     what, n_normal, normal, n_under, und, n_over, ovr, limit));
  endtask

  task automatic wait_move(input int limit, input string what);
    int i;
    for (i = 0; i < limit && first_move == 0; i++) clocks(1);
    if (first_move == 0) fail($sformatf("%s: k never moved", what));
  endtask

  // ─── Clock budgets ───────────────────────────────────────────────────────
  // From the model's period at the light in force, with room for the longer
  // ramps of a gate still settling and a clock of crossing on each.
  function automatic int ramp_clocks(input int ramps, input int k, input real amps);
    return int'(ramps * (period(k, amps) * MARGIN + 1.0));
  endfunction

  // a result of N ramps after a restart with the given hold-off
  function automatic int budget(input int hold, input int k, input int n, input real amps);
    return ramp_clocks(hold + n + 4, k, amps) + 300;
  endfunction

  // from reset at k_from to a result of N ramps at k_to, stepping up after
  // each hold-off and down at each timeout
  function automatic int ranging(input int k_from, input int k_to, input int n, input real amps);
    int total;
    int hold;
    int k;
    total = 0;
    hold  = holdoff(k_from);
    for (k = k_from; k != k_to; k += (k_to > k) ? 1 : -1) begin
      total += (k_to > k) ? ramp_clocks(hold + 4, k, amps) : TIMEOUT;
      hold   = holdoff_after(k, (k_to > k) ? k + 1 : k - 1, 1'b0);
    end
    return total + budget(hold, k_to, n, amps);
  endfunction

  // clocks to walk down from k = 7 by timeouts
  localparam int WALK = 7 * TIMEOUT;

  // ─── Darkness ────────────────────────────────────────────────────────────
  // Without light only the units drain the gate, and their current falls as
  // u0 / (1 + u0 t / (C_in nUT)), with C_in nUT = tau_low i_low in the model.
  // The mirror gives pulses until it falls below the slowest current of the
  // window at k = 0, which takes at most C_in nUT over that current from any
  // u0, about a third of a second.
  function automatic int discharge_clocks;
    real slowest;
    slowest = current_for(0, 128.0) - model.leak_in[0];
    return int'(MARGIN * model.tau_low * model.i_low / slowest / TCLK_S);
  endfunction

  // clocks from the light going out to the given number of timeouts at k = 0
  function automatic int dark_wait(input int unders);
    return discharge_clocks() + WALK + unders * TIMEOUT;
  endfunction

  // Below the range the walk down to k = 0 leaves the gate 127 unit steps
  // low, and the raised gain can hold the period inside the window until
  // the gate has recovered. The budget runs until the gain is within 0.1%.
  function automatic int recovery_clocks(input real amps);
    real excess;
    excess = $exp(-127.0 * model.step_on / model.slope_voltage(amps)) - 1.0;
    if (excess < 1.0e-3) return 0;
    return int'(MARGIN * model.time_constant(amps) * $ln(excess / 1.0e-3) / TCLK_S);
  endfunction

  // the next result, taken against the settled count at a given light
  task automatic accuracy_check(input string what, input real amps);
    real ideal, error;
    ideal = (last_n32 ? 32.0 : 4.0) * period(last_code, amps);
    error = (last_count / ideal - 1.0) * 100.0;
    $display("  %s: %.1f ms after the start, code %0d, N = %0d, count %0d, settled %.2f, error %.3f %%",
             what, (last_valid_time - t_start) * 1.0e-6, last_code, last_n32 ? 32 : 4,
             last_count, ideal, error);
    if (last_count > ideal * (1.0 + SPREAD) + 1.0 || last_count < ideal * (1.0 - SPREAD) - 1.0)
      fail($sformatf("%s: count %0d against settled %.2f, %.3f %%", what, last_count, ideal, error));
  endtask

  // The same for an N = 4 result, timed by its pulses rather than counted
  task automatic ramps_check(input string what, input real amps);
    real ideal, error;
    ideal = 4.0 * period(last_code, amps) * TCLK_S;
    error = (last_span / ideal - 1.0) * 100.0;
    $display("  %s: four ramps in %.4f ms, settled %.4f ms, error %.3f %%",
             what, last_span * 1.0e3, ideal * 1.0e3, error);
    if (error > 100.0 * SPREAD || error < -100.0 * SPREAD)
      fail($sformatf("%s: four ramps in %.4f ms against settled %.4f ms, %.3f %%",
                     what, last_span * 1.0e3, ideal * 1.0e3, error));
  endtask

  // ─── Window edges ────────────────────────────────────────────────────────
  // The window runs from 32 to 128 clocks, both included. At k = 7 a period
  // outside it moves k; at k = 0 and 12 it gives under and over.
  task automatic window_case(input int k, input real p);
    real amps;
    int  walk;
    amps = current_for(k, p);
    begin_scenario($sformatf("window %.2f clocks at k = %0d", p, k), amps, 0.0);
    $display("  %.4g A, period %.3f clocks at k = %0d", amps, period(k, amps), k);
    walk = ranging(7, k, 20, amps);
    if (k == 7) begin
      if (p < 32.0 || p > 128.0) begin
        wait_move(budget(holdoff(7), 7, 4, amps), "out of window");
        if (first_move != ((p < 32.0) ? 1 : -1))
          fail($sformatf("k moved %0d at %.2f clocks", first_move, p));
        if (n_normal != 0 || n_under != 0 || n_over != 0) fail("result before the range moved");
      end else begin
        wait_results(3, 0, 0, budget(holdoff(7), 7, 12, amps), "in window");
        if (first_move != 0) fail("k moved inside the window");
      end
    end else if (k == 0) begin
      if (p > 128.0) begin
        wait_results(0, 3, 0, walk, "under at k = 0");
        if (n_normal != 0) fail($sformatf("%0d results above the window at k = 0", n_normal));
      end else begin
        wait_results(2, 0, 0, walk, "in window at k = 0");
        if (n_under != 0) fail($sformatf("%0d under inside the window at k = 0", n_under));
        if (last_code != 0) fail($sformatf("result at code %0d", last_code));
      end
    end else begin
      if (p < 32.0) begin
        wait_results(0, 0, 3, walk, "over at k = 12");
        if (n_normal != 0) fail($sformatf("%0d results below the window at k = 12", n_normal));
      end else begin
        wait_results(2, 0, 0, walk, "in window at k = 12");
        if (n_over != 0) fail($sformatf("%0d over inside the window at k = 12", n_over));
        if (last_code != 12) fail($sformatf("result at code %0d", last_code));
      end
    end
  endtask

  // ─── Hold-off ────────────────────────────────────────────────────────────
  // The first result after entering test mode at code k comes exactly after
  // the part ramp, H(k) whole ramps of the long table, the ramp that starts
  // the conversion and N ramps; a pulse lost in the crossing blank may add
  // one. Both inputs carry one current, so only the change of k and the test
  // pin's charge move the gate.
  task automatic holdoff_case(input int k);
    real amps;
    int  hold;
    int  expected;
    amps = current_for(k, 64.0);
    hold = holdoff_after(7, k, 1'b1);
    begin_scenario($sformatf("hold-off at k = %0d", k), amps, amps);
    clocks(3);
    test_mode = 1'b1;
    test_code = k;
    wait_results(1, 0, 0, budget(hold, k, 4, amps), "hold-off result");
    expected = hold + 2 + 4;
    if (last_pulses < expected || last_pulses > expected + 1)
      fail($sformatf("first result after %0d pulses, expected %0d", last_pulses, expected));
    $display("  H = %0d, first result after %0d pulses", hold, last_pulses);
    accuracy_check("first result", amps);
    ramps_check("first result", amps);
  endtask

  // ─── Input units ─────────────────────────────────────────────────────────
  // Ranging up from k = 7 to 9 switches input units at each step, a gain step
  // of two that the long table must settle. The light lies near the fast edge
  // at k = 9, where the gate's time constant is longest in ramps.
  task automatic units_case(input real clocks_at_9);
    real amps;
    amps = current_for(9, clocks_at_9);
    begin_scenario($sformatf("k 8 to 9 at %.1f nA", amps * 1.0e9), amps, 0.0);
    $display("  period %.1f clocks at k = 8, %.1f at k = 9", period(8, amps), period(9, amps));
    wait_results(1, 0, 0, ranging(7, 9, 4, amps), "result after k 8 to 9");
    if (first_move != 1) fail("k did not range up");
    if (last_code != 9) fail($sformatf("first result at code %0d, expected 9", last_code));
    $display("  H = %0d, first result after %0d pulses", holdoff_long(9), last_pulses);
    accuracy_check("first result", amps);
    ramps_check("first result", amps);
  endtask

  // ─── ramps32 toggles ─────────────────────────────────────────────────────
  task automatic toggle_ramps(input bit to, input int at_ramp);
    int start;
    wait_results(n_normal + 1, 0, 0, budget(holdoff(7), 7, 32, source), "result before a toggle");
    wait_pulses(at_ramp);
    clocks(10);
    ramps32 = to;
    start   = pulses_total;
    wait_results(n_normal + 1, 0, 0, budget(holdoff(7), 7, 70, source), "result after a toggle");
    if (last_n32 != to)
      fail($sformatf("first result after ramps32 -> %b at ramp %0d has n32 = %b",
                     to, at_ramp, last_n32));
    if (pulses_last - start < (to ? 32 : 4) + 1)
      fail($sformatf("result %0d pulses after ramps32 -> %b, conversion not abandoned",
                     pulses_last - start, to));
    $display("  ramps32 -> %b at ramp %0d: count %0d, %.2f ramps, n32 = %b", to, at_ramp,
             last_count, last_count / period(last_code, source), last_n32);
  endtask

  // ─── Test mode toggles ───────────────────────────────────────────────────
  task automatic toggle_test(input bit mode, input int code_in, input int k_expected,
                             input real amps);
    wait_results(n_normal + 1, 0, 0, budget(holdoff_long(model.k), model.k, 4, source),
                 "result before a mode change");
    wait_pulses(2);
    clocks(10);
    test_mode = mode;
    test_code = code_in;
    clocks(5);
    if (tm != mode) fail($sformatf("tm %b after test_mode -> %b", tm, mode));
    if (model.k != k_expected)
      fail($sformatf("k = %0d after the mode change, expected %0d", model.k, k_expected));
    wait_results(n_normal + 1, 0, 0, budget(holdoff_long(k_expected), k_expected, 4, amps),
                 "result after a mode change");
    if (last_code != k_expected)
      fail($sformatf("result at code %0d, expected %0d", last_code, k_expected));
    if (last_tm != mode) fail($sformatf("result with tm %b, expected %b", last_tm, mode));
    accuracy_check($sformatf("first result, test_mode %b code %0d", mode, code_in), amps);
  endtask

  // ─── Light step ──────────────────────────────────────────────────────────
  // A step within the window at k = 7, at ramp 2 of a conversion. The mirror
  // output moves from the old current to the new one, so the conversion that
  // holds the step lies between the two counts.
  task automatic light_step(input real from_clocks, input real to_clocks);
    real amps, dim, low, high;
    int  results;
    amps = current_for(7, to_clocks);
    dim  = current_for(7, (from_clocks > to_clocks) ? from_clocks : to_clocks);
    wait_results(n_normal + 1, 0, 0, budget(holdoff(7), 7, 4, source), "result before the step");
    wait_pulses(2);
    clocks(2);
    pd      = amps;
    results = n_normal;
    wait_results(results + 1, 0, 0, budget(0, 7, 4, dim), "result across the step");
    low  = 4.0 * ((from_clocks < to_clocks) ? from_clocks : to_clocks) - 1.0;
    high = 4.0 * ((from_clocks < to_clocks) ? to_clocks : from_clocks) + 1.0;
    $display("  %.0f -> %.0f clocks: count %0d across the step", from_clocks, to_clocks, last_count);
    if (last_count < low || last_count > high)
      fail($sformatf("count %0d across a step from %.0f to %.0f clocks", last_count,
                     from_clocks, to_clocks));
    while (($realtime - light_time) * 1.0e-9 < TAUS * tau_of(amps)) clocks(1);
    wait_results(n_normal + 2, 0, 0, budget(0, 7, 8, amps), "results after the step");
    accuracy_check("settled after the step", amps);
  endtask

  // ─── Light after darkness ────────────────────────────────────────────────
  // In darkness the gate drifts far from any settled voltage, so the first
  // count after the light returns rests on the hold-off restarting at each
  // timeout of k = 0.
  task automatic dark_case(input real amps);
    begin_scenario($sformatf("dark to %.0f pA", amps * 1.0e12), 0.0, 0.0, 1'b0);
    ramps32 = 1'b1;
    wait_results(0, 2, 0, dark_wait(2), "darkness before the light");
    pd = amps;
    wait_results(1, 0, 0, 240000, "light after darkness");
    if (n_normal > 0) begin
      if (last_code != 0) fail($sformatf("first result at code %0d", last_code));
      accuracy_check("first result", amps);
    end
  endtask

  // ─── Chip inputs ─────────────────────────────────────────────────────────
  // Every step of the way must clear the window bound by 15 %.
  task automatic chip_case(input real amps, input int k_final);
    real p;
    int  k;
    begin_scenario($sformatf("chip %.1f nA", amps * 1.0e9), amps, 0.0);
    k = 7;
    forever begin
      p = period(k, amps);
      $display("  k = %0d: %.1f clocks", k, p);
      if (k == k_final) begin
        if (p < 32.0 * 1.15 || p > 128.0 / 1.15)
          fail($sformatf("final period %.1f clocks within 15 %% of a window bound", p));
        break;
      end
      if (k_final < 7 && p < 128.0 * 1.15)
        fail($sformatf("period %.1f clocks at k = %0d not 15 %% above 128", p, k));
      if (k_final > 7 && p > 32.0 / 1.15)
        fail($sformatf("period %.1f clocks at k = %0d not 15 %% below 32", p, k));
      k = (k_final < 7) ? k - 1 : k + 1;
    end
    wait_results(1, 0, 0, ranging(7, k_final, 4, amps), "chip result");
    if (last_code != k_final)
      fail($sformatf("chip result at code %0d, expected %0d", last_code, k_final));
    accuracy_check("first result", amps);
  endtask

  // ─── Random sequences ────────────────────────────────────────────────────
  // Random light, darkness, bursts and setting changes, each followed by a
  // steady 15 nA that must bring a result in window (k = 9 or 10) within a
  // fixed bound. Counts are held to the window only while the light jumps.
  int seed = 20261222;

  function automatic int draw(input int n);
    return $unsigned($random(seed)) % n;
  endfunction

  function automatic real draw_current;
    return 5.0e-12 * (10.0 ** (draw(4700) / 1000.0));
  endfunction

  task automatic random_case;
    int  choice, limit;
    real p;
    begin_scenario("random sequences", 15.0e-9, 0.0);
    for (int round = 0; round < 12; round++) begin
      check_count = 1'b0;
      for (int part = 0; part < 6; part++) begin
        choice = draw(6);
        case (choice)
          0: pd = 0.0;
          1: pd = draw_current();
          2: pd = pd * (0.5 + draw(1500) / 1000.0);
          3: ramps32 = ~ramps32;
          4: begin
               test_mode = draw(2);
               test_code = draw(16);
               itest     = draw_current();
             end
          default: begin
            for (int b = 0; b < 20; b++) begin
              burst = 1'b1;
              #(2000.0);
              burst = 1'b0;
              #(2000.0 + draw(4000));
            end
          end
        endcase
        clocks(20 + draw(3000));
      end

      test_mode   = 1'b0;
      ramps32     = 1'b0;
      pd          = 15.0e-9;
      check_count = 1'b1;
      limit       = 0;
      for (int k = 0; k <= 12; k++) limit += budget(holdoff_long(k), k, 8, pd);
      wait_results(n_normal + 2, 0, 0, limit, "steady input after a random sequence");
      p = period(last_code, pd);
      if (p < 32.0 || p > 128.0)
        fail($sformatf("steady 15 nA ends at code %0d, %.1f clocks", last_code, p));
    end
    $display("  %0d results, %0d under, %0d over", n_normal, n_under, n_over);
  endtask

  // ─── Run ─────────────────────────────────────────────────────────────────
  real edges7[6] = '{32.0, 128.0, 31.75, 32.25, 127.75, 128.25};

  initial begin : run
    real amps, test_amps;
    int  results_before;
    int  flags_before;

    // power-up at 16 pA, the gate starting far from its settled voltage
    source         = pd;
    scenario       = "power-up 16 pA";
    failures_start = failures;
    ramps32        = 1'b1;
    #(3.0 * TCLK);
    @(negedge clk);
    rst_n   = 1'b1;
    t_start = $realtime;
    monitors_clear();
    wait_results(1, 0, 0, 240000, "power-up");
    if (n_normal > 0) begin
      if (last_code != 0) fail($sformatf("first result at code %0d", last_code));
      accuracy_check("first result", pd);
    end

    // k from 1 to 0 at 16 pA, the gate settled at k = 1 in test mode first
    begin_scenario("k 1 to 0 at 16 pA", 16.0e-12, 16.0e-12);
    ramps32   = 1'b1;
    test_mode = 1'b1;
    test_code = 4'd1;
    clocks(8);
    while (gate_error() > SETTLED) #(100.0e3);
    if (model.k != 1) fail($sformatf("k = %0d in test mode at code 1", model.k));
    test_mode    = 1'b0;
    n_normal     = 0;
    flags_before = n_under + n_over;
    wait_results(1, 0, 0, TIMEOUT + budget(holdoff(0), 0, 32, pd), "after k 1 to 0");
    if (n_normal > 0) begin
      if (last_code != 0) fail($sformatf("first result at code %0d", last_code));
      if (n_under + n_over != flags_before) fail("flagged result before the first count");
      accuracy_check("first result", pd);
    end

    // leaving test mode at 16 pA, the tester's 20 pA still at itest
    begin_scenario("leave test mode at 16 pA", 16.0e-12, 20.0e-12);
    ramps32   = 1'b1;
    test_mode = 1'b1;
    test_code = 4'd0;
    wait_results(1, 0, 0, budget(holdoff_long(0), 0, 32, itest), "test mode at 16 pA");
    wait_pulses(2);
    clocks(10);
    test_mode    = 1'b0;
    n_normal     = 0;
    flags_before = n_under + n_over;
    wait_results(1, 0, 0, budget(holdoff_long(0), 0, 32, pd), "after test mode");
    if (n_normal > 0) begin
      if (last_tm) fail("first result after leaving test mode has tm");
      if (last_code != 0) fail($sformatf("first result at code %0d", last_code));
      if (n_under + n_over != flags_before) fail("flagged result before the first count");
      accuracy_check("first result", pd);
    end

    // window edges at the ends of the ranges, then at k = 7
    window_case(0, 127.75);
    window_case(0, 128.25);
    window_case(12, 31.75);
    window_case(12, 32.25);
    foreach (edges7[i]) window_case(7, edges7[i]);

    // hold-off length at several codes
    holdoff_case(0);
    holdoff_case(1);
    holdoff_case(6);
    holdoff_case(7);
    holdoff_case(9);
    holdoff_case(12);

    // input units switched on the way up to k = 9
    units_case(33.0);

    // darkness and 10 pA, below the range at k = 0
    begin_scenario("darkness 0 pA", 0.0, 0.0, 1'b0);
    wait_results(0, 4, 0, dark_wait(4), "darkness");
    if (model.k != 0) fail($sformatf("k = %0d in darkness", model.k));
    if (n_normal != 0 || n_over != 0) fail("result in darkness");

    begin_scenario("darkness 10 pA", 10.0e-12, 0.0);
    wait_results(0, 4, 0, WALK + recovery_clocks(10.0e-12) + 4 * TIMEOUT, "10 pA");
    if (model.k != 0) fail($sformatf("k = %0d at 10 pA", model.k));
    if (n_normal != 0 || n_over != 0) fail("result at 10 pA");

    // light at the bottom and the top of range 0 after darkness
    dark_case(16.0e-12);
    dark_case(39.0e-12);

    // overload
    begin_scenario("overload 200 nA", 200.0e-9, 0.0);
    wait_results(0, 0, 3, ranging(7, 12, 12, pd), "overload");
    if (model.k != 12) fail($sformatf("k = %0d at 200 nA", model.k));
    if (n_normal != 0 || n_under != 0) fail("result or under in overload");

    // every range on the way up from darkness, the one-shot at its fastest
    begin_scenario("128 nA after darkness", 0.0, 0.0, 1'b0);
    wait_results(0, 2, 0, dark_wait(2), "darkness before 128 nA");
    pd = 128.0e-9;
    wait_results(2, 0, 0, ranging(0, 12, 8, pd), "climb to k = 12");
    if (last_code != 12) fail($sformatf("128 nA result at code %0d", last_code));

    // light steps within the window at k = 7, both ways
    begin_scenario("light step during a conversion", current_for(7, 60.0), 0.0);
    light_step(60.0, 90.0);
    light_step(90.0, 60.0);
    if (first_move != 0) fail("k moved on a step within the window");

    // ramps32 toggles at ramps 2 and 10, both ways
    begin_scenario("ramps32 toggles", current_for(7, 64.0), 0.0);
    ramps32 = 1'b1;
    toggle_ramps(1'b0, 2);
    toggle_ramps(1'b1, 2);
    toggle_ramps(1'b0, 10);
    toggle_ramps(1'b1, 10);

    // test mode in and out during conversions, at codes 8 and 9
    amps      = current_for(9, 70.0);
    test_amps = current_for(8, 45.0);
    begin_scenario("test mode toggles", amps, test_amps);
    wait_results(1, 0, 0, ranging(7, 8, 4, amps), "normal result");
    if (last_code != 8) fail($sformatf("normal result at code %0d, expected 8", last_code));
    toggle_test(1'b1, 8, 8, test_amps);
    toggle_test(1'b1, 9, 9, test_amps);
    toggle_test(1'b0, 9, 9, amps);

    // refused test codes, k held at 12
    amps = current_for(12, 64.0);
    begin_scenario("test code above 12", amps, amps);
    test_mode = 1'b1;
    test_code = 4'd12;
    wait_results(1, 0, 0, budget(holdoff_long(12), 12, 4, amps), "result at test code 12");
    for (int c = 13; c <= 15; c += 2) begin
      results_before = n_normal;
      test_code      = c;
      clocks(8);
      if (!code_refused) fail($sformatf("code %0d not refused", c));
      if (model.k != 12) fail($sformatf("k = %0d at refused code %0d", model.k, c));
      wait_results(results_before + 1, 0, 0, budget(holdoff_long(12), 12, 4, amps),
                   "result at a refused code");
      if (last_code != 12) fail($sformatf("result at code %0d for refused code %0d", last_code, c));
    end

    // pulse stuck high, then released
    begin_scenario("stuck pulse", current_for(7, 64.0), 0.0);
    wait_results(1, 0, 0, budget(holdoff(7), 7, 4, source), "before stuck");
    stuck = 1'b1;
    wait_results(0, 3, 0, WALK + 4 * 130, "stuck high");
    if (model.k != 0) fail("k not at 0 with the pulse stuck");
    stuck = 1'b0;
    n_normal = 0;
    wait_results(2, 0, 0, ranging(0, 7, 8, source), "after stuck");

    // chip inputs of the design review, at the model's design values
    chip_case(0.9e-9, 6);
    chip_case(15.0e-9, 9);

    // random sequences, none of which may stall the control
    random_case();

    close_scenario();
    $display("logic.cases = %0d", cases);
    $display("logic.cases_failed = %0d", cases_failed);
    $display("logic.failures = %0d", failures);
    $finish;
  end

endmodule
