// ══════════════════════════════════════════════════════════════════════════
// alc_model.sv
// Real-number model of the ALC analog core
// ══════════════════════════════════════════════════════════════════════════
`timescale 1ns/1ps

module alc_model (
  input  real        pd,       // photocurrent drawn out of pd, A
  input  real        itest,    // current forced at the test pin, A
  input  logic [4:0] seli,
  input  logic [6:0] selo,
  input  logic       tm,
  output logic       pulse
);

  localparam int CODES = 13;
  localparam int SLOPES = 3;

  // ─── Parameters ──────────────────────────────────────────────────────────
  // The defaults are the block benches' figures at tt, 27 C and 1.8 V, from
  // signoff sim of the model bench on the extracted array. A bench replaces
  // them from the file named by +alc_params=FILE, whose lines read
  // "name index value" in SI units.
  real cap        [CODES];   // charge over vth - vres on the ramp, per volt
  real gain       [CODES];   // incremental copy gain, 2^(7-k) (1 + e[k])
  real leak_in    [CODES];   // net leakage into in, input referred
  real leak_ramp  [CODES];   // net leakage into ramp, mean over a ramp
  real slope      [SLOPES];  // ramp slope at the crossing, V/s
  real delay      [SLOPES];  // crossing to pulse rise
  real dead       [SLOPES];  // crossing to the start of the next ramp
  real vth;                  // vref plus the comparator's offset
  real vres;                 // ramp voltage when the next ramp starts
  real width;                // pulse width
  real tau_low, i_low;       // common-gate time constant at a low current
  real tau_high, i_high;     // and at a high one
  real nut_low, nut_high;    // n kT/q of the units at the same two currents
  real step_on;              // gate step for each unit switched on, V
  real step_off;             // and for each unit switched off
  real step_mode_in;         // gate step on entering test mode, V
  real step_mode_out;        // gate step on leaving test mode, V
  real gate_start;           // gate above its settled value at power-up, V;
                             // 0.51 is the power-up bench's figure at tt,
                             // k = 7 and 1.6 nA, on the schematic core and
                             // on the extracted one alike

  task automatic defaults;
    real typical_cap [CODES] = '{11.698e-12, 11.379e-12, 11.082e-12, 10.834e-12, 10.715e-12,
                                 10.629e-12, 10.548e-12, 10.493e-12, 10.493e-12, 10.493e-12,
                                 10.493e-12, 10.493e-12, 10.493e-12};
    for (int k = 0; k < CODES; k++) begin
      cap[k]       = typical_cap[k];
      gain[k]      = 2.0 ** (7 - k);
      leak_in[k]   = (k < 7) ? -40e-15 : 120e-15 * 2.0 ** (k - 7);
      leak_ramp[k] = 0.17e-12;
    end
    slope[0] = 121.0;   delay[0] = 4.47e-6;   dead[0] = 6.68e-6;
    slope[1] = 242.0;   delay[1] = 4.22e-6;   dead[1] = 6.43e-6;
    slope[2] = 484.0;   delay[2] = 4.14e-6;   dead[2] = 6.32e-6;
    vth           = 0.50018;
    vres          = -1.03e-3;
    width         = 2.2e-6;
    tau_low       = 0.250;
    i_low         = 16e-12;
    tau_high      = 6.44e-3;
    i_high        = 1.6e-9;
    nut_low       = 0.0367;
    nut_high      = 0.0576;
    step_on       = -56.9e-6;
    step_off      = 53.4e-6;
    step_mode_in  = -57.6e-3;
    step_mode_out = 1.51e-3;
    gate_start    = 0.51;
  endtask

  task automatic load(input string path);
    int    file;
    int    index;
    int    fields;
    real   value;
    string name;
    string line;

    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "alc_model: cannot open %s", path);
    while ($fgets(line, file)) begin
      if (line.len() < 2 || line[0] == "#") continue;
      fields = $sscanf(line, "%s %d %f", name, index, value);
      if (fields != 3) $fatal(1, "alc_model: unread line in %s: %s", path, line);
      if      (name == "cap"           ) cap[index]       = value;
      else if (name == "gain"          ) gain[index]      = value;
      else if (name == "leak_in"       ) leak_in[index]   = value;
      else if (name == "leak_ramp"     ) leak_ramp[index] = value;
      else if (name == "slope"         ) slope[index]     = value;
      else if (name == "delay"         ) delay[index]     = value;
      else if (name == "dead"          ) dead[index]      = value;
      else if (name == "vth"           ) vth              = value;
      else if (name == "vres"          ) vres             = value;
      else if (name == "width"         ) width            = value;
      else if (name == "nut_low"       ) nut_low          = value;
      else if (name == "nut_high"      ) nut_high         = value;
      else if (name == "tau_low"       ) tau_low          = value;
      else if (name == "i_low"         ) i_low            = value;
      else if (name == "tau_high"      ) tau_high         = value;
      else if (name == "i_high"        ) i_high           = value;
      else if (name == "step_on"       ) step_on          = value;
      else if (name == "step_off"      ) step_off         = value;
      else if (name == "step_mode_in"  ) step_mode_in     = value;
      else if (name == "step_mode_out" ) step_mode_out    = value;
      else if (name == "gate_start"    ) gate_start       = value;
      else $fatal(1, "alc_model: unknown parameter %s in %s", name, path);
    end
    $fclose(file);
  endtask

  // ─── Range code from the selects ─────────────────────────────────────────
  // Units on each side are 1 + the sum of the selected groups of 2^g.
  function automatic int units(input logic [6:0] groups);
    units = 1;
    for (int g = 0; g < 7; g++) if (groups[g]) units += 2 ** g;
  endfunction

  // -1 for a pattern that is no range code
  function automatic int code_of(input logic [4:0] in_groups, input logic [6:0] out_groups);
    code_of = -1;
    for (int c = 0; c < CODES; c++)
      if (in_groups == ((c > 7) ? (5'b11111 >> (12 - c)) : 5'd0)
          && out_groups == ((c < 7) ? (7'b1111111 >> c) : 7'd0))
        code_of = c;
  endfunction

  // ─── State ───────────────────────────────────────────────────────────────
  // Between events the ramp charges with
  //   Icap(t) = G[k] g(t) (I - Ileak_in[k]) + Ileak_ramp[k]
  // where g is the mirror gain relative to its settled value. The common
  // gate obeys C_in dV/dt = I (exp(-(V - Vset) / nUT) - 1), whose solution is
  //   g(t) = 1 / (1 + (1 / g0 - 1) exp(-t / tau)),   tau = C_in nUT / I
  // and tends to 1 + eps0 exp(-t / tau) for a small step eps0 = g0 - 1.
  // In darkness the units alone discharge the gate, and their current u
  // falls as u0 / (1 + u0 t / (C_in nUT)).
  int    k;            // code in force, -1 for a select pattern of no code
  real   current;      // diode current I - Ileak_in
  real   ramp;         // ramp voltage at t_last
  real   bend;         // 1 / g - 1 at t_last
  real   unit;         // units' current in darkness at t_last
  real   tau;
  real   t_last;       // s
  real   t_restart;
  bit    resetting;
  bit    fired;
  bit    ready = 1'b0;
  bit    lit = 1'b0;
  int    bad_selects;  // times the selects held no code
  logic  tm_last;
  logic [4:0] seli_last;
  logic [6:0] selo_last;
  event  replan;

  function automatic real now;
    now = $realtime * 1e-9;
  endfunction

  function automatic real source;
    source = (tm === 1'b1) ? itest : pd;
  endfunction

  function automatic real settled_gain;
    settled_gain = (k < 0) ? real'(units(selo)) / real'(units({2'b00, seli})) : gain[k];
  endfunction

  function automatic real leak_of_in;
    leak_of_in = (k < 0) ? 0.0 : leak_in[k];
  endfunction

  function automatic real leak_of_ramp;
    leak_of_ramp = (k < 0) ? 0.0 : leak_ramp[k];
  endfunction

  function automatic real cap_now;
    cap_now = (k < 0) ? cap[7] : cap[k];
  endfunction

  // tau and nUT through the two measured points, powers of the current
  function automatic real time_constant(input real i);
    real power;
    power = $ln(tau_low / tau_high) / $ln(i_high / i_low);
    // below the low point C_in nUT is held, as the units' gates settle there
    if      (i <= 0.0)  time_constant = 1.0e30;
    else if (i < i_low) time_constant = gate_charge() / i;
    else                time_constant = tau_low * (i_low / i) ** power;
  endfunction

  function automatic real slope_voltage(input real i);
    real power;
    power = $ln(nut_high / nut_low) / $ln(i_high / i_low);
    slope_voltage = (i > i_low) ? nut_low * (i / i_low) ** power : nut_low;
  endfunction

  // C_in nUT, from the low-current point of tau
  function automatic real gate_charge;
    gate_charge = tau_low * i_low;
  endfunction

  // charge into the ramp over dt from t_last
  function automatic real charge(input real dt);
    if (current <= 0.0)
      charge = settled_gain() * gate_charge() * $ln(1.0 + unit * dt / gate_charge())
               + leak_of_ramp() * dt;
    else
      charge = settled_gain() * current
               * (dt + tau * $ln((1.0 + bend * $exp(-dt / tau)) / (1.0 + bend)))
               + leak_of_ramp() * dt;
  endfunction

  function automatic real ramp_current(input real dt);
    if (current <= 0.0)
      ramp_current = settled_gain() * unit / (1.0 + unit * dt / gate_charge()) + leak_of_ramp();
    else
      ramp_current = settled_gain() * current / (1.0 + bend * $exp(-dt / tau)) + leak_of_ramp();
  endfunction

  // time until the ramp reaches vth, or a negative number for never
  function automatic real crossing_time;
    real need, low, high, t, step, f;
    need = cap_now() * (vth - ramp);
    if (need <= 0.0) return 0.0;
    high = 1.0e-6;
    while (charge(high) < need) begin
      high = 2.0 * high;
      if (high > 1.0e3) return -1.0;
    end
    low = 0.0;
    t = high;
    for (int i = 0; i < 200; i++) begin
      f = charge(t) - need;
      if (f < 0.0) low = t; else high = t;
      step = f / ramp_current(t);
      if (step < 1.0e-12 && step > -1.0e-12) break;
      t = t - step;
      if (t <= low || t >= high) t = 0.5 * (low + high);
    end
    crossing_time = t;
  endfunction

  // bring ramp and gate up to the present
  task automatic advance;
    real dt;
    dt = now() - t_last;
    if (dt <= 0.0) return;
    if (!resetting) ramp = ramp + charge(dt) / cap_now();
    if (current <= 0.0) unit = unit / (1.0 + unit * dt / gate_charge());
    else                bend = bend * $exp(-dt / tau);
    t_last = now();
  endtask

  // delay (0) or dead time (1) at a slope, linear in the log of the slope
  function automatic real timing_at(input real s, input bit which);
    real x, low, high;
    int  j;
    j = (s <= slope[1]) ? 0 : 1;
    x = $ln(s / slope[j]) / $ln(slope[j + 1] / slope[j]);
    // the one-shot never repeats faster than at the steepest slope measured
    if (x > 1.0) x = 1.0;
    low  = which ? dead[j]     : delay[j];
    high = which ? dead[j + 1] : delay[j + 1];
    timing_at = low + x * (high - low);
    if (timing_at < 0.0) timing_at = 0.0;
  endfunction

  function automatic bit toggled(input logic now_level, input logic last_level);
    toggled = (now_level === 1'b0 && last_level === 1'b1) || (now_level === 1'b1 && last_level === 1'b0);
  endfunction

  // ─── Input changes ───────────────────────────────────────────────────────
  // The units' current is continuous through every change, so a new
  // photocurrent or gain moves g, and charge switched onto the gate moves it
  // by exp(-dV / nUT).
  task automatic update;
    real u, i_new, step;
    int  k_new;
    if (!ready) return;
    advance();
    u = (current > 0.0) ? current / (1.0 + bend) : unit;

    // a pin leaving an unknown state switches nothing
    step = 0.0;
    for (int b = 0; b < 7; b++)
      if (toggled(selo[b], selo_last[b])) step += (selo[b] ? step_on : step_off) * 2.0 ** b;
    for (int b = 0; b < 5; b++)
      if (toggled(seli[b], seli_last[b])) step += (seli[b] ? step_on : step_off) * 2.0 ** b;
    if (toggled(tm, tm_last)) step += tm ? step_mode_in : step_mode_out;
    u = u * $exp(-step / slope_voltage(current));

    // more input units share the same gate voltage
    if (!$isunknown(seli_last)) u = u * real'(units({2'b00, seli})) / real'(units({2'b00, seli_last}));

    k_new = code_of(seli, selo);
    if (k_new < 0 && k >= 0) bad_selects++;
    k = k_new;

    i_new   = source() - leak_of_in();
    current = i_new;
    tau     = time_constant(current);
    unit    = u;
    bend    = (current > 0.0) ? current / ((u > 1.0e-30) ? u : 1.0e-30) - 1.0 : 0.0;

    // the gate comes up gate_start away from where the first light settles it
    if (!lit && current > 0.0) begin
      bend = $exp(gate_start / slope_voltage(current)) - 1.0;
      lit  = 1'b1;
    end

    tm_last   = tm;
    seli_last = seli;
    selo_last = selo;
    -> replan;
  endtask

  always @(pd, itest, seli, selo, tm) update();

  // ─── Ramp, comparator and one-shot ───────────────────────────────────────
  real wait_s;
  real s;

  initial begin
    string path;
    defaults();
    if ($value$plusargs("alc_params=%s", path)) load(path);

    pulse       = 1'b0;
    bad_selects = 0;
    k           = code_of(seli, selo);
    tm_last     = tm;
    seli_last   = seli;
    selo_last   = selo;
    current     = source() - leak_of_in();
    tau         = time_constant(current);
    bend        = $exp(gate_start / slope_voltage(current)) - 1.0;
    unit        = 0.0;
    lit         = current > 0.0;
    ramp        = vres;
    t_last      = 0.0;
    resetting   = 1'b0;
    ready       = 1'b1;

    forever begin
      advance();
      wait_s = resetting ? t_restart - now() : crossing_time();
      fired  = 1'b0;
      if (wait_s >= 0.0) begin
        fork : waiting
          begin #(wait_s * 1.0e9); fired = 1'b1; end
          @(replan);
        join_any
        disable waiting;
      end else begin
        @(replan);
      end

      if (fired) begin
        advance();
        if (resetting) begin
          resetting = 1'b0;
          ramp      = vres;
        end else begin
          s = ramp_current(0.0) / cap_now();
          pulse     <= #(timing_at(s, 0) * 1.0e9) 1'b1;
          pulse     <= #((timing_at(s, 0) + width) * 1.0e9) 1'b0;
          t_restart = now() + timing_at(s, 1);
          resetting = 1'b1;
          ramp      = vth;
        end
      end
    end
  end

endmodule
