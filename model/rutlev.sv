// Rutlev real-number model: the buffer's open-loop dynamics around mid-supply, fitted per corner.
// Each input pair's gm is a logistic of the input level, so the crossover and its trim follow
// the fitted centres. Each pair's current reaches O1 through the lag of its fold, and feeds a
// Miller integrator whose output passes through the nulling resistor's zero and the output
// stage's second-order roll-off, then the output swing.
// Values come from a fit file written by model/fit.py (plusarg +rutlev_fit=PATH, else FIT).

`timescale 1ps / 1fs

module rutlev #(
  parameter FIT = "rutlev_fit.txt",
  parameter real VOS = 0.0,     // input offset (V), not trimmed
  parameter real STEP = 50.0    // integration step (ps)
) (
  input  real        INP,
  input  real        INM,
  input  real        VDD,
  input  logic [3:0] TRIM,
  output real        OUT
);

  localparam real PI = 3.14159265358979;
  localparam real DT = STEP * 1.0e-12;

  // fitted values
  real g_p, c_p, w_p, i_p, fold_p;
  real g_n [16];
  real c_n [16];
  real w_n [16];
  real i_n, fold_n;
  real r0, cc, rz, gm2, f2, zeta2;
  real swing_low, swing_high, idd_fit;

  // state and observables
  real v_int;       // Miller integrator output, relative to mid-supply
  real y, dy;       // output stage roll-off, relative to mid-supply
  real gm, i_1, idd;
  real i_p_fold, i_n_fold;    // each pair's current as it reaches O1
  real s_p, s_n, level, v_d, u, dv, d2y, out_raw;

  // taken once from the fitted values
  real tz, w2, fold_p_step, fold_n_step;
  int  loaded;

  function automatic real logistic(input real x);
    if (x > 40.0) return 1.0;
    if (x < -40.0) return 0.0;
    return 1.0 / (1.0 + $exp(-x));
  endfunction

  function automatic real clip(input real x, input real low, input real high);
    if (x < low) return low;
    if (x > high) return high;
    return x;
  endfunction

  // Icarus compares a string case item as a bit vector, so names are matched with ==
  task automatic take(input string name, input real value);
    string prefix;
    string index;
    int code;
    loaded = loaded + 1;
    if (name == "g_p") g_p = value;
    else if (name == "c_p") c_p = value;
    else if (name == "w_p") w_p = value;
    else if (name == "i_p") i_p = value;
    else if (name == "i_n") i_n = value;
    else if (name == "fold_p") fold_p = value;
    else if (name == "fold_n") fold_n = value;
    else if (name == "r0") r0 = value;
    else if (name == "cc") cc = value;
    else if (name == "rz") rz = value;
    else if (name == "gm2") gm2 = value;
    else if (name == "f2") f2 = value;
    else if (name == "zeta2") zeta2 = value;
    else if (name == "swing_low") swing_low = value;
    else if (name == "swing_high") swing_high = value;
    else if (name == "idd") idd_fit = value;
    else begin
      // per-code values are named g_n_K, c_n_K and w_n_K
      if (name.len() < 5) $fatal(1, "rutlev: unknown fit value %s", name);
      prefix = name.substr(0, 3);
      index = name.substr(4, name.len() - 1);
      code = index.atoi();
      if (code < 0 || code > 15) $fatal(1, "rutlev: unknown fit value %s", name);
      if (prefix == "g_n_") g_n[code] = value;
      else if (prefix == "c_n_") c_n[code] = value;
      else if (prefix == "w_n_") w_n[code] = value;
      else $fatal(1, "rutlev: unknown fit value %s", name);
    end
  endtask

  // fit file: one "name value" pair a line, 16 scalars and 48 per-code values
  initial begin
    string path, name;
    int fd, count;
    real value;
    if (!$value$plusargs("rutlev_fit=%s", path)) path = FIT;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "rutlev: no fit file %s", path);
    loaded = 0;
    while (!$feof(fd)) begin
      count = $fscanf(fd, "%s %f\n", name, value);
      if (count == 2) take(name, value);
      else if (count > 0) $fatal(1, "rutlev: garbled line in %s", path);
    end
    $fclose(fd);
    if (loaded != 64) $fatal(1, "rutlev: %s holds %0d values, expected 64", path, loaded);
    tz = cc * (rz - 1.0 / gm2);
    w2 = 2.0 * PI * f2;
    fold_p_step = 1.0 - $exp(-2.0 * PI * fold_p * DT);
    fold_n_step = 1.0 - $exp(-2.0 * PI * fold_n * DT);
    v_int = 0.0;
    i_p_fold = 0.0;
    i_n_fold = 0.0;
    y = 0.0;
    dy = 0.0;
    OUT = 0.0;
  end

  always #(STEP) begin
    if (loaded == 64) begin
      level = 0.5 * (INP + INM);
      v_d = INP - INM - VOS;

      // each pair's gm as a logistic of the input level, half gm at its centre
      s_p = logistic((c_p - level) / w_p);
      s_n = logistic((level - c_n[TRIM]) / w_n[TRIM]);
      gm = g_p * s_p + g_n[TRIM] * s_n;

      // each pair's active tail bounds its current, which sets the slew; then the fold's lag
      i_p_fold = i_p_fold + (s_p * i_p * $tanh(g_p * v_d / i_p) - i_p_fold) * fold_p_step;
      i_n_fold = i_n_fold + (s_n * i_n * $tanh(g_n[TRIM] * v_d / i_n) - i_n_fold) * fold_n_step;
      i_1 = i_p_fold + i_n_fold;

      // Miller integrator with finite DC gain r0 * gm
      dv = (i_1 - v_int / r0) / cc;
      v_int = v_int + DT * dv;
      v_int = clip(v_int, swing_low - 0.5 * VDD, 0.5 * VDD - swing_high);

      // nulling resistor's zero, then the output stage's second-order roll-off
      u = v_int + tz * dv;
      d2y = w2 * w2 * (u - y) - 2.0 * zeta2 * w2 * dy;
      dy = dy + DT * d2y;
      y = y + DT * dy;

      // output swing; a supply below the two swing margins leaves the output stage no range
      out_raw = 0.5 * VDD + y;
      if (VDD < swing_low + swing_high) begin
        OUT = 0.0;
        idd = 0.0;
      end else begin
        OUT = clip(out_raw, swing_low, VDD - swing_high);
        idd = idd_fit;
      end
    end
  end

endmodule
