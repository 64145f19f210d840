// ══════════════════════════════════════════════════════════════════════════
// tb_alc_ctrl.sv
// Self-checking bench of alc_ctrl around a loop model
// ══════════════════════════════════════════════════════════════════════════
`timescale 1ns/1ps

module tb_alc_ctrl;

  // ─── Constants ───────────────────────────────────────────────────────────
  localparam real TCLK   = 1.0e9 / 32768.0;  // ns
  localparam real CHARGE = 10.0e-12 * 0.5;   // C * Vref in coulombs
  localparam real DEAD   = 3000.0;           // ns from threshold to ramp restart
  localparam real WIDTH  = 2000.0;           // ns of pulse
  localparam real STEP   = 5000.0;           // ns of loop model step

  // Mirror settling from the settling bench at 16 pA: time constant in
  // settled ramps at k = 0 (worst corner) and the gain steps of a change of k.
  localparam real TAU_RAMPS = 119.8;
  localparam real GAIN_DOWN = 0.122;         // k falls, gain rises
  localparam real GAIN_UP   = -0.046;        // k rises, gain falls

  // ─── Design ──────────────────────────────────────────────────────────────
  logic        clk         = 1'b0;
  logic        rst_n       = 1'b1;
  logic        ramps32     = 1'b0;
  logic        test_mode   = 1'b0;
  logic [3:0]  test_code   = 4'd0;
  logic        pulse_loop  = 1'b0;
  logic        pulse_burst = 1'b0;
  logic        stuck       = 1'b0;
  wire         pulse       = pulse_loop | pulse_burst | stuck;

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

  always #(TCLK / 2.0) clk = ~clk;

  // ─── Failures ────────────────────────────────────────────────────────────
  int    failures       = 0;
  int    failures_start = 0;
  int    cases          = 0;
  int    cases_failed   = 0;
  string scenario       = "none";

  task automatic fail(input string what);
    failures++;
    $display("FAIL %0t ns [%s] %s", $realtime, scenario, what);
  endtask

  task automatic close_scenario;
    if (scenario == "none") return;
    cases++;
    if (failures == failures_start) begin
      $display("case %s: pass", scenario);
    end else begin
      cases_failed++;
      $display("case %s: FAIL (%0d)", scenario, failures - failures_start);
    end
    scenario = "none";
  endtask

  // read from the design, so that bench and design follow one table
  function automatic int holdoff(input int k);
    return dut.HOLDOFF[10 * k +: 10];
  endfunction

  // ─── Range seen by the mirror ────────────────────────────────────────────
  function automatic int ones(input logic [6:0] v);
    int n = 0;
    for (int i = 0; i < 7; i++) n += v[i];
    return n;
  endfunction

  // -1 for anything but a thermometer select on one side only
  function automatic int decode_k(input logic [4:0] si, input logic [6:0] so);
    int ni, no;
    ni = ones({2'b00, si});
    no = ones(so);
    if (^{si, so} === 1'bx)                       return -1;
    if ({2'b00, si} != (7'd1 << ni) - 7'd1)      return -1;
    if (so != (7'd1 << no) - 7'd1)               return -1;
    if (ni != 0 && no != 0)                       return -1;
    return 7 + ni - no;
  endfunction

  int k_mirror;
  always @* k_mirror = decode_k(seli, selo);

  // ─── Loop model ──────────────────────────────────────────────────────────
  // A period is either taken from a table by range code, or from the input
  // current through the mirror ratio 2^(7-k), plus the dead time.
  localparam int TABLE = 0, CURRENT = 1;

  int  source  = TABLE;
  real period_tab[0:12];
  real current = 0.0;            // A
  real charge  = CHARGE;         // C * Vref of the corner
  bit  loop_on = 1'b0;
  real phase   = 0.0;            // ramp fraction of the threshold

  function automatic real ideal_period(input int k);
    if (k < 0 || k > 12) return 0.0;
    if (source == TABLE) return period_tab[k];
    if (current <= 0.0)  return 1.0e9;
    return (charge / (current * (2.0 ** (7 - k))) * 1.0e9 + DEAD) / TCLK;
  endfunction

  // ─── Mirror settling ─────────────────────────────────────────────────────
  // In weak inversion the charge time, as a multiple w of its settled value,
  // recovers as 1 + (w - 1) exp(-t / tau) even for large steps. The time
  // constant scales with 1/I, so it is taken in ramps of k = 0.
  bit  settle_on  = 1'b0;
  real settle_dev = 0.0;         // w - 1 at settle_t0
  real settle_t0  = 0.0;         // ns

  function automatic real settle_tau;
    return TAU_RAMPS * ideal_period(0) * TCLK;
  endfunction

  function automatic real stretch(input real now);
    if (!settle_on) return 1.0;
    return 1.0 + settle_dev * $exp(-(now - settle_t0) / settle_tau());
  endfunction

  task automatic settle_start(input real dev);
    settle_on  = 1'b1;
    settle_dev = dev;
    settle_t0  = $realtime;
  endtask

  // a gain step of g divides w by 1 + g
  task automatic settle_step(input real gain);
    real w;
    w = stretch($realtime) / (1.0 + gain);
    settle_dev = w - 1.0;
    settle_t0  = $realtime;
  endtask

  function automatic real charge_time(input int k, input real now);
    return (ideal_period(k) * TCLK - DEAD) * stretch(now);
  endfunction

  initial begin : loop_model
    real rate, rest;
    forever begin
      if (!loop_on || k_mirror < 0) begin
        #(STEP);
      end else begin
        rate = 1.0 / charge_time(k_mirror, $realtime);
        rest = (1.0 - phase) / rate;
        if (rest <= STEP) begin
          #(rest);
          phase      = 0.0;
          pulse_loop = 1'b1;
          #(WIDTH);
          pulse_loop = 1'b0;
          #(DEAD - WIDTH);
        end else begin
          #(STEP);
          phase = phase + STEP * rate;
        end
      end
    end
  end

  int k_model = 7;
  always @(k_mirror) begin
    if (settle_on && k_mirror >= 0 && k_model >= 0 && k_mirror != k_model)
      settle_step((k_mirror < k_model) ? GAIN_DOWN : GAIN_UP);
    k_model = k_mirror;
  end

  // ─── Monitors ────────────────────────────────────────────────────────────
  // Everything is sampled 1 ns after the clock edge that moves the outputs.
  bit      check_count  = 1'b1;    // counts against the ideal period
  int      k_last       = 7;
  bit      tm_last      = 1'b0;
  realtime t_restart    = 0;
  realtime t_pulse      = 0;
  realtime t_history[0:31];        // recent pulse times, newest at t_next - 1
  int      t_next       = 0;
  realtime t_start      = 0;
  realtime t_edge       = 0;
  int      pulses_since = 0;       // since the last restart of the hold-off
  int      pulses_total = 0;
  bit      valid_last   = 1'b0;
  int      first_move   = 0;       // +1 or -1 at the first change of k

  int      n_normal = 0, n_under = 0, n_over = 0;
  int      last_count, last_code, last_pulses;
  bit      last_n32;
  realtime last_valid_time;
  int      normal_count[0:63];
  bit      normal_n32[0:63];
  int      normal_code[0:63];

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

  task automatic monitors_clear;
    k_last       = k_mirror;
    tm_last      = tm;
    t_restart    = $realtime;
    pulses_since = 0;
    valid_last   = 1'b0;
    first_move   = 0;
    n_normal     = 0;
    n_under      = 0;
    n_over       = 0;
  endtask

  // expected count of a result, or a negative number when not known
  function automatic real ideal_count(input int k, input bit n32_used);
    if (settle_on || pulse_burst) return -1.0;
    return ideal_period(k) * (n32_used ? 32.0 : 4.0);
  endfunction

  always @(posedge clk) t_edge = $realtime;

  always @(posedge clk) if (rst_n) begin
    #1;

    // range change
    if (k_mirror < 0) begin
      fail($sformatf("selects not thermometer: seli=%b selo=%b", seli, selo));
    end else if (k_mirror != k_last || tm != tm_last) begin
      if (tm == tm_last && !tm) begin
        if (k_mirror == k_last + 1) begin
          if (pulses_since < holdoff(k_last) + 2)
            fail($sformatf("k %0d->%0d after %0d pulses, hold-off needs %0d",
                           k_last, k_mirror, pulses_since, holdoff(k_last) + 2));
        end else if (k_mirror == k_last - 1) begin
          if (t_edge - t_restart < 128.9 * TCLK || !quiet_before(t_edge))
            fail($sformatf("k %0d->%0d before 129 clocks without a pulse",
                           k_last, k_mirror));
        end else begin
          fail($sformatf("k jumped %0d->%0d", k_last, k_mirror));
        end
        if (first_move == 0) first_move = (k_mirror > k_last) ? 1 : -1;
      end
      k_last       = k_mirror;
      tm_last      = tm;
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
      last_pulses     = pulses_since;
      last_valid_time = $realtime;
      if (code != k_mirror) fail($sformatf("code %0d but mirror at k = %0d", code, k_mirror));
      if (under && over)    fail("under and over together");

      if (under) begin
        n_under++;
        if (count != 0)          fail($sformatf("under with count %0d", count));
        if (!tm && code != 0)    fail($sformatf("under at k = %0d", code));
        if (t_edge - t_restart < 128.9 * TCLK || !quiet_before(t_edge))
          fail("under before 129 clocks without a pulse");
      end else if (over) begin : over_result
        real p;
        n_over++;
        p = ideal_count(code, 1'b0) / 4.0;
        if (!tm && code != 12) fail($sformatf("over at k = %0d", code));
        if (pulses_since < holdoff(code) + 2)
          fail($sformatf("over after %0d pulses, hold-off needs %0d",
                         pulses_since, holdoff(code) + 2));
        if (check_count && p > 2.0 && (count > p + 1.0 || count < p - 1.0))
          fail($sformatf("over count %0d, period %.2f", count, p));
      end else begin : normal_result
        real ideal;
        int  n;
        n     = n32 ? 32 : 4;
        ideal = ideal_count(code, n32);
        if (n_normal < 64) begin
          normal_count[n_normal] = count;
          normal_n32[n_normal]   = n32;
          normal_code[n_normal]  = code;
        end
        n_normal++;
        if (pulses_since < holdoff(code) + 2 + n)
          fail($sformatf("result after %0d pulses, hold-off and N need %0d",
                         pulses_since, holdoff(code) + 2 + n));
        if (check_count && ideal > 0.0 && (count > ideal + 1.0 || count < ideal - 1.0))
          fail($sformatf("count %0d at k = %0d, N = %0d, ideal %.2f",
                         count, code, n, ideal));
        if (count < 32 * n || count > 128 * n)
          fail($sformatf("count %0d outside the window for N = %0d", count, n));
      end
      if (under || over) begin
        t_restart    = t_edge;
        pulses_since = (t_pulse > t_edge) ? 1 : 0;
      end
    end

    // refused test code
    if (code_refused !== (tm && dut.tcode_q > 4'd12))
      fail($sformatf("code_refused %b with tm %b code %0d", code_refused, tm, dut.tcode_q));
    if (tm && dut.tcode_q > 4'd12 && k_mirror != 12)
      fail($sformatf("refused code %0d but k = %0d", dut.tcode_q, k_mirror));
  end

  // test pulse output
  always @(pulse or tm) begin
    #1;
    if (pulse_out !== (pulse & tm))
      fail($sformatf("pulse_out %b with pulse %b tm %b", pulse_out, pulse, tm));
  end

  // ─── Scenario steps ──────────────────────────────────────────────────────
  task automatic begin_scenario(input string name);
    close_scenario();
    loop_on     = 1'b0;
    stuck       = 1'b0;
    pulse_burst = 1'b0;
    settle_on   = 1'b0;
    check_count = 1'b1;
    source      = TABLE;
    current     = 0.0;
    charge      = CHARGE;
    phase       = 0.0;
    ramps32     = 1'b0;
    test_mode   = 1'b0;
    test_code   = 4'd0;
    rst_n       = 1'b0;
    #(5.0 * TCLK);
    while (pulse_loop) #(STEP);
    scenario       = name;
    failures_start = failures;
    @(negedge clk);
    rst_n = 1'b1;
    t_start = $realtime;
    monitors_clear();
  endtask

  task automatic set_table(input real p);
    for (int k = 0; k <= 12; k++) period_tab[k] = p;
  endtask

  // first pulse at once, in the middle of a clock period
  task automatic start_loop;
    @(negedge clk);
    phase   = 1.0;
    loop_on = 1'b1;
  endtask

  task automatic clocks(input int n);
    repeat (n) @(posedge clk);
    #2;
  endtask

  task automatic wait_pulses(input int n);
    repeat (n) @(posedge pulse);
  endtask

  // clocks that a result may take at range k, from a restart
  function automatic int budget(input int k, input int n, input real period);
    return int'((holdoff(k) + n + 4) * (period + 1.0)) + 300;
  endfunction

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

  // ─── Window edges ────────────────────────────────────────────────────────
  // In window from 32 to 128 clocks, both included
  task automatic window_case(input real p);
    int expect_move;
    begin_scenario($sformatf("window %.2f clocks", p));
    expect_move = (p < 32.0) ? 1 : (p > 128.0) ? -1 : 0;
    set_table(p);
    start_loop();
    if (expect_move == 0) begin
      wait_results(3, 0, 0, budget(7, 12, p), "in window");
      if (first_move != 0) fail("k moved inside the window");
    end else begin
      wait_move(budget(7, 2, p), "out of window");
      if (first_move != expect_move)
        fail($sformatf("k moved %0d, expected %0d", first_move, expect_move));
      if (n_under != 0 || n_over != 0) fail("flag before the range moved");
    end
  endtask

  // ─── Hold-off ────────────────────────────────────────────────────────────
  // The first result after entering test mode at code k comes exactly after
  // the part ramp, H(k) whole ramps, the ramp that starts the conversion and
  // N ramps; a pulse lost in the crossing blank may add one.
  task automatic holdoff_case(input int k);
    int expected;
    begin_scenario($sformatf("hold-off at k = %0d", k));
    set_table(64.0);
    start_loop();
    clocks(3);
    test_mode = 1'b1;
    test_code = k;
    wait_results(1, 0, 0, budget(k, 4, 64.0), "hold-off result");
    expected = holdoff(k) + 2 + 4;
    if (last_pulses < expected || last_pulses > expected + 1)
      fail($sformatf("first result after %0d pulses, expected %0d", last_pulses, expected));
    $display("  k = %0d: H = %0d, first result after %0d pulses", k, holdoff(k), last_pulses);
  endtask

  // ─── ramps32 toggles ─────────────────────────────────────────────────────
  task automatic toggle_ramps(input bit to, input int at_ramp);
    int start;
    wait_results(n_normal + 1, 0, 0, budget(7, 32, 64.0), "result before a toggle");
    wait_pulses(at_ramp);
    clocks(10);
    ramps32 = to;
    start   = pulses_total;
    wait_results(n_normal + 1, 0, 0, budget(7, 70, 64.0), "result after a toggle");
    if (last_n32 != to)
      fail($sformatf("first result after ramps32 -> %b at ramp %0d has n32 = %b",
                     to, at_ramp, last_n32));
    if (pulses_total - start < (to ? 32 : 4) + 1)
      fail($sformatf("result %0d pulses after ramps32 -> %b, conversion not abandoned",
                     pulses_total - start, to));
  endtask

  // ─── Test mode toggles ───────────────────────────────────────────────────
  task automatic toggle_test(input bit mode, input int code_in, input int k_expected);
    wait_results(n_normal + 1, 0, 0, budget(k_mirror, 4, 64.0), "result before a mode change");
    wait_pulses(2);
    clocks(10);
    test_mode = mode;
    test_code = code_in;
    clocks(5);
    if (tm != mode) fail($sformatf("tm %b after test_mode -> %b", tm, mode));
    if (k_mirror != k_expected)
      fail($sformatf("k = %0d after the mode change, expected %0d", k_mirror, k_expected));
    wait_results(n_normal + 1, 0, 0, budget(k_expected, 4, 64.0), "result after a mode change");
    if (last_code != k_expected)
      fail($sformatf("result at code %0d, expected %0d", last_code, k_expected));
  endtask

  // ─── Settling cases ──────────────────────────────────────────────────────
  // first result against the settled count, and the third against the first
  task automatic settled_check(input int first, input int k);
    real ideal, error;
    ideal = (normal_n32[first] ? 32.0 : 4.0) * ideal_period(k);
    error = (normal_count[first] / ideal - 1.0) * 100.0;
    $display("  first result %.1f ms after the start: code %0d, count %0d, settled %.2f, error %.3f %%",
             (last_valid_time - t_start) * 1.0e-6, normal_code[first], normal_count[first],
             ideal, error);
    if (normal_code[first] != k)
      fail($sformatf("first result at code %0d, expected %0d", normal_code[first], k));
    if (error > 0.3 || error < -0.3)
      fail($sformatf("first result %0d against settled %.2f: %.3f %%",
                     normal_count[first], ideal, error));
    if (normal_count[first + 2] > normal_count[first] * 1.003 ||
        normal_count[first + 2] < normal_count[first] * 0.997)
      fail($sformatf("third result %0d against first %0d",
                     normal_count[first + 2], normal_count[first]));
  endtask

  // light after darkness, the gate starting far from its settled voltage
  task automatic dark_case(input real amps);
    int limit;
    begin_scenario($sformatf("dark to %.0f pA", amps * 1.0e12));
    ramps32     = 1'b1;
    source      = CURRENT;
    clocks(8 * 130 + 300);
    if (n_under == 0) fail("no under in darkness");
    current     = amps;
    check_count = 1'b0;
    settle_start(49.0);
    loop_on     = 1'b1;
    limit = int'(12.0 * TAU_RAMPS * ideal_period(0)) + budget(0, 3 * 32, ideal_period(0));
    wait_results(3, 0, 0, limit, "dark to light");
    if (n_normal >= 3) settled_check(0, 0);
  endtask

  // ─── Chip cases ──────────────────────────────────────────────────────────
  // Each corner's charge C * Vref comes from its settled period at 16 pA and
  // k = 0, less the dead time. Every step of the way must clear the window
  // bound by 15 %.
  task automatic chip_case(input string corner, input real clocks_16pa, input real amps,
                           input int k_final, input bit n32_in);
    real ideal, p;
    int  k;
    begin_scenario($sformatf("chip %s %.1f nA, N = %0d", corner, amps * 1.0e9, n32_in ? 32 : 4));
    ramps32 = n32_in;
    source  = CURRENT;
    current = amps;
    charge  = (clocks_16pa * TCLK - DEAD) * 1.0e-9 * 16.0e-12 * 128.0;

    k = 7;
    forever begin
      p = ideal_period(k);
      if (k == k_final) begin
        $display("  k = %0d: %.1f clocks, in window", k, p);
        if (p < 32.0 * 1.15 || p > 128.0 / 1.15)
          fail($sformatf("final period %.1f clocks within 15 %% of a window bound", p));
        break;
      end
      $display("  k = %0d: %.1f clocks", k, p);
      if (k_final < 7 && p < 128.0 * 1.15)
        fail($sformatf("period %.1f clocks at k = %0d not 15 %% above 128", p, k));
      if (k_final > 7 && p > 32.0 / 1.15)
        fail($sformatf("period %.1f clocks at k = %0d not 15 %% below 32", p, k));
      k = (k_final < 7) ? k - 1 : k + 1;
    end

    #(1234.5);
    loop_on = 1'b1;
    wait_results(1, 0, 0, 2 * 1024 * 32, "chip result");
    ideal = ideal_count(k_final, n32_in);
    $display("  first result %.2f ms after reset: code %0d, count %0d, ideal %.2f",
             (last_valid_time - t_start) * 1.0e-6, last_code, last_count, ideal);
    if (last_code != k_final)
      fail($sformatf("chip result at code %0d, expected %0d", last_code, k_final));
    if (last_count > ideal + 1.0 || last_count < ideal - 1.0)
      fail($sformatf("chip count %0d against ideal %.2f", last_count, ideal));
  endtask

  // ─── Random sequences ────────────────────────────────────────────────────
  // Random periods, darkness, bursts and setting changes, each followed by a
  // steady 15 nA that must bring a result in window (k = 9 or 10) within a
  // fixed bound.
  int seed = 20261222;

  function automatic int draw(input int n);
    return $unsigned($random(seed)) % n;
  endfunction

  task automatic random_case;
    int  choice, limit;
    real p;
    begin_scenario("random sequences");
    check_count = 1'b0;
    for (int round = 0; round < 12; round++) begin
      for (int part = 0; part < 6; part++) begin
        choice = draw(6);
        source = TABLE;
        case (choice)
          0: loop_on = 1'b0;
          1: begin set_table(1.0 + draw(4000) / 10.0); loop_on = 1'b1; end
          2: begin set_table(20.0 + draw(1200) / 10.0); loop_on = 1'b1; end
          3: ramps32 = ~ramps32;
          4: begin test_mode = draw(2); test_code = draw(16); end
          default: begin
            for (int b = 0; b < 20; b++) begin
              pulse_burst = 1'b1;
              #(WIDTH);
              pulse_burst = 1'b0;
              #(500.0 + draw(4000));
            end
          end
        endcase
        clocks(20 + draw(3000));
      end

      test_mode = 1'b0;
      ramps32   = 1'b0;
      source    = CURRENT;
      current   = 15.0e-9;
      loop_on   = 1'b1;
      limit     = 0;
      for (int k = 0; k <= 12; k++) limit += holdoff(k) * 8 + 300;
      wait_results(n_normal + 2, 0, 0, limit, "steady input after a random sequence");
      p = ideal_period(last_code);
      if (p < 32.0 || p > 128.0)
        fail($sformatf("steady 15 nA ends at code %0d, %.1f clocks", last_code, p));
    end
    $display("  %0d results, %0d under, %0d over", n_normal, n_under, n_over);
  endtask

  // ─── Run ─────────────────────────────────────────────────────────────────
  // settled period at 16 pA and k = 0 of each corner, from the settling bench
  string corners[3]      = '{"tt", "ss_cold", "ff_hot"};
  real   settled_16pa[3] = '{82.712, 93.897, 72.629};

  real edges[12] = '{31.0, 32.0, 128.0, 129.0, 30.75, 31.25, 31.75, 32.25,
                     127.75, 128.25, 128.75, 129.25};

  initial begin
    #(2.5 * TCLK);

    // window edges
    foreach (edges[i]) window_case(edges[i]);

    // hold-off length at several codes
    holdoff_case(0);
    holdoff_case(1);
    holdoff_case(6);
    holdoff_case(7);
    holdoff_case(9);
    holdoff_case(12);

    // ramps32 toggles at ramps 2 and 10, both ways
    begin_scenario("ramps32 toggles");
    set_table(64.0);
    ramps32 = 1'b1;
    start_loop();
    toggle_ramps(1'b0, 2);
    toggle_ramps(1'b1, 2);
    toggle_ramps(1'b0, 10);
    toggle_ramps(1'b1, 10);

    // test mode in and out during conversions
    begin_scenario("test mode toggles");
    set_table(64.0);
    start_loop();
    toggle_test(1'b1, 8, 8);
    toggle_test(1'b1, 10, 10);
    toggle_test(1'b0, 10, 10);

    // refused test codes
    for (int c = 11; c <= 15; c++) begin
      begin_scenario($sformatf("test code %0d", c));
      set_table(64.0);
      test_mode = 1'b1;
      test_code = c;
      start_loop();
      clocks(8);
      if (c > 12 && !code_refused) fail("code not refused");
      if (c <= 12 && code_refused) fail("code refused");
      if (k_mirror != ((c > 12) ? 12 : c))
        fail($sformatf("k = %0d in test mode at code %0d", k_mirror, c));
      wait_results(1, 0, 0, budget(12, 4, 64.0), "test mode result");
      if (last_code != ((c > 12) ? 12 : c)) fail($sformatf("result at code %0d", last_code));
    end

    // darkness
    begin_scenario("darkness");
    clocks(8 * 130);
    if (k_mirror != 0) fail($sformatf("k = %0d after 8 timeouts in darkness", k_mirror));
    wait_results(0, 4, 0, 5 * 130 + 10, "darkness");
    if (k_mirror != 0) fail("k left 0 in darkness");
    if (n_normal != 0 || n_over != 0) fail("result in darkness");

    // overload, from a table and from a current
    begin_scenario("overload table");
    set_table(20.0);
    start_loop();
    wait_results(0, 0, 3, budget(7, 40, 20.0) * 6, "overload");
    if (n_normal != 0 || n_under != 0) fail("result or under in overload");

    begin_scenario("overload 200 nA");
    source  = CURRENT;
    current = 200.0e-9;
    loop_on = 1'b1;
    wait_results(0, 0, 2, 8000, "overload current");
    if (n_normal != 0 || n_under != 0) fail("result or under in overload");

    // every range on the way up, one-shot at its fastest
    begin_scenario("128 nA from darkness");
    clocks(8 * 130 + 10);
    source  = CURRENT;
    current = 128.0e-9;
    loop_on = 1'b1;
    wait_results(2, 0, 0, 40000, "climb to k = 12");
    if (last_code != 12) fail($sformatf("128 nA result at code %0d", last_code));

    // pulse stuck high, then released
    begin_scenario("stuck pulse");
    set_table(64.0);
    start_loop();
    wait_results(1, 0, 0, budget(7, 4, 64.0), "before stuck");
    stuck = 1'b1;
    wait_results(0, 3, 0, 12 * 130, "stuck high");
    if (k_mirror != 0) fail("k not at 0 with the pulse stuck");
    stuck = 1'b0;
    wait_results(2, 0, 0, budget(0, 8, 64.0), "after stuck");

    // bursts at the one-shot's fastest repeat
    begin_scenario("bursts");
    set_table(64.0);
    check_count = 1'b0;
    for (int b = 0; b < 5; b++) begin
      for (int p = 0; p < 30; p++) begin
        pulse_burst = 1'b1;
        #(WIDTH);
        pulse_burst = 1'b0;
        #(4000.0 - WIDTH);
      end
      clocks(40 + 7 * b);
    end
    check_count = 1'b1;
    start_loop();
    wait_results(1, 0, 0, budget(12, 4, 64.0), "after bursts");

    // random sequences, none of which may stall the control
    random_case();

    // chip cases with each corner's periods, N = 4 and 32
    foreach (corners[c]) begin
      chip_case(corners[c], settled_16pa[c], 0.9e-9,  6, 1'b0);
      chip_case(corners[c], settled_16pa[c], 15.0e-9, 9, 1'b0);
      chip_case(corners[c], settled_16pa[c], 0.9e-9,  6, 1'b1);
      chip_case(corners[c], settled_16pa[c], 15.0e-9, 9, 1'b1);
    end

    // power-up at 16 pA, the gate starting far from its settled voltage
    begin_scenario("power-up 16 pA");
    ramps32     = 1'b1;
    source      = CURRENT;
    current     = 16.0e-12;
    check_count = 1'b0;
    settle_start(49.0);
    loop_on     = 1'b1;
    wait_results(3, 0, 0, int'(12.0 * TAU_RAMPS * ideal_period(0))
                          + budget(0, 3 * 32, ideal_period(0)), "power-up");
    if (n_normal >= 3) settled_check(0, 0);

    // darkness, then light at the bottom and the top of range 0
    dark_case(16.0e-12);
    dark_case(39.0e-12);

    // leaving test mode at 16 pA, with an assumed 5 % gain step
    begin_scenario("leave test mode 16 pA");
    ramps32     = 1'b1;
    test_mode   = 1'b1;
    test_code   = 4'd0;
    source      = CURRENT;
    current     = 16.0e-12;
    loop_on     = 1'b1;
    wait_results(1, 0, 0, budget(0, 32, ideal_period(0)), "test mode at 16 pA");
    wait_pulses(2);
    clocks(10);
    test_mode   = 1'b0;
    clocks(3);
    check_count = 1'b0;
    settle_start(0.0);
    settle_step(-0.05);
    wait_results(4, 0, 0, budget(0, 3 * 32, ideal_period(0)), "after test mode");
    if (n_normal >= 4) settled_check(1, 0);

    close_scenario();
    $display("logic.cases = %0d", cases);
    $display("logic.cases_failed = %0d", cases_failed);
    $display("logic.failures = %0d", failures);
    $finish;
  end

endmodule
