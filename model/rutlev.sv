// Rutlev real-number model: the buffer's open-loop dynamics, fitted per corner. Each input pair's
// gm is a logistic of the input level, scaled by a table of the measured gm at every code, and its
// current reaches O1 through the lag of its fold. A Miller integrator follows, then the nulling
// resistor's zero, the output stage's roll-off and the trimmed follower's output range.
// With EN low the model draws no current and OUT holds its last value in place of a high-impedance
// output. When EN rises, OUT stays held for the fitted wake time, then the loop runs on from the
// state it had when EN fell. A fit file without a wake time stops the run when EN rises.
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
  input  logic       EN,
  output real        OUT
);

  localparam real PI = 3.14159265358979;
  localparam real DT = STEP * 1.0e-12;
  localparam int POINTS = 67;
  localparam int VALUES = 65 + 16 * POINTS;

  // fitted values
  real g_p, c_p, w_p, i_p, fold_p;
  real g_n [16];
  real c_n [16];
  real w_n [16];
  real i_n, fold_n;
  real gm_fix [16][POINTS];
  real gm_fix_step;
  real r0, cc, rz, gm2, f2, zeta2;
  real swing_low, swing_high, idd_fit;
  real wake;        // from EN rising to a running loop (s); negative while the fit has none

  // state and observables
  real v_int;       // Miller integrator output, relative to mid-supply
  real y, dy;       // output stage roll-off, relative to mid-supply
  real gm, i_1, idd;
  real i_p_fold, i_n_fold;    // each pair's current as it reaches O1
  real s_p, s_n, level, v_d, u, dv, y_next, out_raw;
  real place, fix;
  int  point;

  // taken once from the fitted values
  real tz, w2, fold_p_step, fold_n_step;
  real phi11, phi12, phi21, phi22;
  int  loaded;

  // enable
  logic en_last;
  real  wake_end;   // time (ps) when the loop runs again

  function automatic real logistic(input real x);
    if (x > 40.0) return 1.0;
    if (x < -40.0) return 0.0;
    return 1.0 / (1.0 + $exp(-x));
  endfunction

  // exp(A) of A = [[a11, a12], [a21, a22]] by a Taylor series after halving A, then squaring back
  task automatic exponential(input real a11, input real a12, input real a21, input real a22,
                             output real p11, output real p12, output real p21, output real p22);
    real t11, t12, t21, t22, n11, n12, n21, n22, size;
    int halvings;
    halvings = 0;
    size = (a11 < 0.0 ? -a11 : a11) + (a12 < 0.0 ? -a12 : a12) + (a21 < 0.0 ? -a21 : a21) + (a22 < 0.0 ? -a22 : a22);
    while (size > 0.25 && halvings < 60) begin
      a11 = a11 / 2.0;
      a12 = a12 / 2.0;
      a21 = a21 / 2.0;
      a22 = a22 / 2.0;
      size = size / 2.0;
      halvings++;
    end
    p11 = 1.0;
    p12 = 0.0;
    p21 = 0.0;
    p22 = 1.0;
    t11 = 1.0;
    t12 = 0.0;
    t21 = 0.0;
    t22 = 1.0;
    for (int k = 1; k <= 16; k++) begin
      n11 = (t11 * a11 + t12 * a21) / k;
      n12 = (t11 * a12 + t12 * a22) / k;
      n21 = (t21 * a11 + t22 * a21) / k;
      n22 = (t21 * a12 + t22 * a22) / k;
      t11 = n11;
      t12 = n12;
      t21 = n21;
      t22 = n22;
      p11 = p11 + t11;
      p12 = p12 + t12;
      p21 = p21 + t21;
      p22 = p22 + t22;
    end
    repeat (halvings) begin
      n11 = p11 * p11 + p12 * p21;
      n12 = p11 * p12 + p12 * p22;
      n21 = p21 * p11 + p22 * p21;
      n22 = p21 * p12 + p22 * p22;
      p11 = n11;
      p12 = n12;
      p21 = n21;
      p22 = n22;
    end
  endtask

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
    int row;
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
    else if (name == "gm_fix_step") gm_fix_step = value;
    else if (name.len() > 9 && name.substr(0, 6) == "gm_fix_") begin
      // gm_fix_K_I: code K, sweep level I
      // %d would read the underscore as a digit separator, so the name is split by hand
      index = name.substr(7, name.len() - 1);
      row = -1;
      for (int k = 1; k + 1 < index.len(); k++) begin
        if (index.substr(k, k) == "_") begin
          prefix = index.substr(0, k - 1);
          code = prefix.atoi();
          prefix = index.substr(k + 1, index.len() - 1);
          row = prefix.atoi();
        end
      end
      if (code < 0 || code > 15 || row < 0 || row >= POINTS) $fatal(1, "rutlev: unknown fit value %s", name);
      gm_fix[code][row] = value;
    end else begin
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

  // fit file: one "name value" pair a line, 16 scalars, 48 per-code values, the gm table and its
  // step, and the wake time if fitted
  initial begin
    string path, name;
    int fd, count;
    real value;
    if (!$value$plusargs("rutlev_fit=%s", path)) path = FIT;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "rutlev: no fit file %s", path);
    loaded = 0;
    wake = -1.0;
    while (!$feof(fd)) begin
      count = $fscanf(fd, "%s %f\n", name, value);
      if (count == 2 && name == "wake") wake = value;
      else if (count == 2) take(name, value);
      else if (count > 0) $fatal(1, "rutlev: garbled line in %s", path);
    end
    $fclose(fd);
    if (loaded != VALUES) $fatal(1, "rutlev: %s holds %0d values, expected %0d", path, loaded, VALUES);
    tz = cc * (rz - 1.0 / gm2);
    w2 = 2.0 * PI * f2;

    // The roll-off is stepped exactly for an input held over the step. An explicit step once ran a
    // stiff fit (1.35 GHz, damping 4.2) to nan.
    if (!(f2 > 0.0 && zeta2 > 0.0)) $fatal(1, "rutlev: output roll-off %g Hz, damping %g is not stable", f2, zeta2);
    // in units of the step, with DT dy/dt as the second state
    exponential(0.0, 1.0, -(w2 * DT) * (w2 * DT), -2.0 * zeta2 * w2 * DT, phi11, phi12, phi21, phi22);
    phi12 = phi12 * DT;
    phi21 = phi21 / DT;
    // x - x is 0 only for a finite x
    if (phi11 - phi11 != 0.0 || phi12 - phi12 != 0.0 || phi21 - phi21 != 0.0 || phi22 - phi22 != 0.0)
      $fatal(1, "rutlev: output roll-off %g Hz, damping %g gives no step matrix", f2, zeta2);
    fold_p_step = 1.0 - $exp(-2.0 * PI * fold_p * DT);
    fold_n_step = 1.0 - $exp(-2.0 * PI * fold_n * DT);
    v_int = 0.0;
    i_p_fold = 0.0;
    i_n_fold = 0.0;
    y = 0.0;
    dy = 0.0;
    OUT = 0.0;
    idd = 0.0;
    en_last = 1'b1;
    wake_end = 0.0;
  end

  // EN low: no current, OUT held; EN rising: OUT held for the wake time
  always #(STEP) begin
    if (loaded == VALUES) begin
      if (EN !== 1'b1) begin
        idd = 0.0;
        en_last = 1'b0;
      end else if (en_last == 1'b0) begin
        if (wake < 0.0) $fatal(1, "rutlev: EN rose, but the fit file gives no wake time (wake)");
        wake_end = $realtime + wake * 1.0e12;
        en_last = 1'b1;
        idd = idd_fit;
      end else if ($realtime < wake_end) begin
        idd = idd_fit;
      end else begin
        level = 0.5 * (INP + INM);
        v_d = INP - INM - VOS;

        // each pair's gm as a logistic of the input level, half gm at its centre
        s_p = logistic((c_p - level) / w_p);
        s_n = logistic((level - c_n[TRIM]) / w_n[TRIM]);
        place = clip(level / gm_fix_step, 0.0, POINTS - 1.0);
        point = $rtoi(place);
        if (point > POINTS - 2) point = POINTS - 2;
        fix = gm_fix[TRIM][point] + (place - point) * (gm_fix[TRIM][point + 1] - gm_fix[TRIM][point]);
        gm = fix * (g_p * s_p + g_n[TRIM] * s_n);

        // each pair's active tail bounds its current, which sets the slew; then the fold's lag
        i_p_fold = i_p_fold + (fix * s_p * i_p * $tanh(g_p * v_d / i_p) - i_p_fold) * fold_p_step;
        i_n_fold = i_n_fold + (fix * s_n * i_n * $tanh(g_n[TRIM] * v_d / i_n) - i_n_fold) * fold_n_step;
        i_1 = i_p_fold + i_n_fold;

        // Miller integrator with finite DC gain r0 * gm
        dv = (i_1 - v_int / r0) / cc;
        v_int = v_int + DT * dv;
        v_int = clip(v_int, swing_low - 0.5 * VDD, 0.5 * VDD - swing_high);

        // nulling resistor's zero, then the output stage's second-order roll-off
        u = v_int + tz * dv;
        y_next = phi11 * y + phi12 * dy + (1.0 - phi11) * u;
        dy = phi21 * y + phi22 * dy - phi21 * u;
        y = y_next;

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
  end

endmodule
