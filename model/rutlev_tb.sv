// Measurements on the Rutlev model: open-loop gain near unity gain, closed-loop gain near its
// -3 dB point, gm, the settled follower and the wake-up after EN rises, each at the input levels
// listed in a file. A sine of a few cycles is correlated after two cycles of settling, so each
// printed magnitude is one frequency's gain. model/sim.py finds the crossings from the printed points.

`timescale 1ps / 1fs

module rutlev_tb;

  localparam real PI = 3.14159265358979;
  localparam real STEP = 50.0;
  localparam int SETTLE_CYCLES = 2;
  localparam int CYCLES = 4;
  localparam real CHUNK = 200.0e3;
  localparam int CHUNKS = 500;

  real inp, inm_open, inm, vdd, out;
  logic [3:0] trim;
  logic en;
  bit closed;

  assign inm = closed ? out : inm_open;

  rutlev #(.STEP(STEP)) dut (.INP(inp), .INM(inm), .VDD(vdd), .TRIM(trim), .EN(en), .OUT(out));

  // gain at one frequency: drive, settle, then correlate OUT with the drive over whole cycles
  task automatic gain_at(input real level, input real freq, input real amplitude, output real magnitude);
    real period, t, phase, sum_out, sum_cos, sum_sin, acc_cos, acc_sin, mean;
    int samples;
    period = 1.0e12 / freq;
    t = 0.0;
    samples = 0;
    sum_out = 0.0;
    sum_cos = 0.0;
    sum_sin = 0.0;
    acc_cos = 0.0;
    acc_sin = 0.0;
    while (t < (SETTLE_CYCLES + CYCLES) * period) begin
      inp = level + amplitude * $cos(2.0 * PI * t / period);
      #(STEP);
      t = t + STEP;
      if (t > SETTLE_CYCLES * period) begin
        phase = 2.0 * PI * t / period;
        samples = samples + 1;
        sum_out = sum_out + out;
        sum_cos = sum_cos + $cos(phase);
        sum_sin = sum_sin + $sin(phase);
        acc_cos = acc_cos + out * $cos(phase);
        acc_sin = acc_sin + out * $sin(phase);
      end
    end
    inp = level;

    // the DC part would leak through the window's fractional cycle, so it is taken out
    mean = sum_out / samples;
    acc_cos = acc_cos - mean * sum_cos;
    acc_sin = acc_sin - mean * sum_sin;
    magnitude = 2.0 * $sqrt(acc_cos * acc_cos + acc_sin * acc_sin) / samples / amplitude;
  endtask

  // one measured point, printed in the form that model/sim.py reads
  task automatic report(input int code, input real level, input real freq, input real magnitude);
    if (closed) $display("closed %0d %.6f %.6e %.8e", code, level, freq, magnitude);
    else $display("response %.6f %.6e %.8e", level, freq, magnitude);
  endtask

  // Steps of 1.5x from 20 MHz until the gain falls through target, then five bisections on a log
  // scale. A shallow closed-loop roll-off defeats a walk that assumes a slope, so the crossing is
  // bracketed first.
  task automatic search(input int code, input real level, input real target, input real amplitude);
    real freq, low, high, magnitude;
    freq = 20.0e6;
    gain_at(level, freq, amplitude, magnitude);
    report(code, level, freq, magnitude);
    if (magnitude > target) begin
      low = freq;
      while (magnitude > target && freq < 2.0e9) begin
        freq = freq * 1.5;
        gain_at(level, freq, amplitude, magnitude);
        report(code, level, freq, magnitude);
      end
      high = freq;
    end else begin
      high = freq;
      while (magnitude <= target && freq > 1.0e5) begin
        freq = freq / 1.5;
        gain_at(level, freq, amplitude, magnitude);
        report(code, level, freq, magnitude);
      end
      low = freq;
    end
    for (int i = 0; i < 5; i++) begin
      freq = $sqrt(low * high);
      gain_at(level, freq, amplitude, magnitude);
      report(code, level, freq, magnitude);
      if (magnitude > target) low = freq;
      else high = freq;
    end
  endtask

  // open loop, INM at the level: unity gain
  task automatic unity(input real level);
    closed = 0;
    inm_open = level;
    inp = level;
    search(-1, level, 1.0, 20.0e-6);
  endtask

  // unity-gain follower: the -3 dB point
  task automatic bandwidth(input int code, input real level);
    closed = 1;
    trim = code[3:0];
    inp = level;
    #(400.0e3);
    search(code, level, 0.70710678, 1.0e-3);
  endtask

  // unity-gain follower held until OUT moves less than 0.1 uV in 0.2 us
  task automatic settle(input real level);
    real last;
    int chunk;
    closed = 1;
    inp = level;
    last = out;
    #(CHUNK);
    chunk = 1;
    while (chunk < CHUNKS && (out - last > 1.0e-7 || last - out > 1.0e-7)) begin
      last = out;
      #(CHUNK);
      chunk++;
    end
    if (chunk >= CHUNKS) $fatal(1, "rutlev_tb: the follower did not settle at %.6f V", level);
  endtask

  // EN low for 10 us while the input moves from the first level to the second, then the time
  // from EN rising until OUT is within 1 mV of the second level
  task automatic wake_up(input real from, input real to);
    real rise, idd_low, out_low;
    settle(from);
    en = 1'b0;
    inp = to;
    #(10.0e6);
    idd_low = dut.idd;
    out_low = out;
    en = 1'b1;
    rise = $realtime;
    while ((out - to > 1.0e-3 || to - out > 1.0e-3) && $realtime - rise < 1.0e9) #(STEP);
    if (out - to > 1.0e-3 || to - out > 1.0e-3) $fatal(1, "rutlev_tb: OUT never reached %.6f V after EN rose", to);
    $display("asleep %.6f %.9e %.8e", to, out_low, idd_low);
    $display("awake %.6f %.6e", to, ($realtime - rise) * 1.0e-12);
  endtask

  initial begin
    string mode, levels_path;
    int code, fd, count;
    real level;
    real levels [$];

    if (!$value$plusargs("mode=%s", mode)) $fatal(1, "rutlev_tb: no +mode=open|closed|gm|follow|enable");
    if (!$value$plusargs("levels=%s", levels_path)) $fatal(1, "rutlev_tb: no +levels=FILE");
    if (!$value$plusargs("vdd=%f", vdd)) $fatal(1, "rutlev_tb: no +vdd=VOLTS");
    if (!$value$plusargs("code=%d", code)) code = -1;

    fd = $fopen(levels_path, "r");
    if (fd == 0) $fatal(1, "rutlev_tb: no levels file %s", levels_path);
    while (!$feof(fd)) begin
      count = $fscanf(fd, "%f\n", level);
      if (count == 1) levels.push_back(level);
      else if (count > 0) $fatal(1, "rutlev_tb: garbled levels file %s", levels_path);
    end
    $fclose(fd);
    if (levels.size() == 0) $fatal(1, "rutlev_tb: %s lists no level", levels_path);

    closed = 0;
    en = 1'b1;
    trim = (code < 0) ? 4'd0 : code[3:0];
    inp = vdd / 2.0;
    inm_open = vdd / 2.0;

    // Inputs change half a step away from the model's updates, so the model never reads INP
    // and INM from two different moments. A level change would otherwise kick the integrator.
    #(2.5 * STEP);

    if (mode == "open") begin
      if (code < 0) $fatal(1, "rutlev_tb: open loop needs +code=N");
      foreach (levels[i]) unity(levels[i]);
    end else if (mode == "closed") begin
      for (int k = 0; k < 16; k++) foreach (levels[i]) bandwidth(k, levels[i]);
    end else if (mode == "gm") begin
      if (code < 0) $fatal(1, "rutlev_tb: gm needs +code=N");
      foreach (levels[i]) begin
        inp = levels[i];
        inm_open = levels[i];
        #(2.0 * STEP);
        $display("gm %.6f %.8e", levels[i], dut.gm);
        $display("idd %.6f %.8e", levels[i], dut.idd);
      end
    end else if (mode == "follow") begin
      if (code < 0) $fatal(1, "rutlev_tb: follow needs +code=N");
      foreach (levels[i]) begin
        settle(levels[i]);
        $display("follow %.6f %.9e", levels[i], out);
      end
    end else if (mode == "enable") begin
      if (code < 0) $fatal(1, "rutlev_tb: enable needs +code=N");
      if (levels.size() != 2) $fatal(1, "rutlev_tb: enable needs two levels, from and to");
      wake_up(levels[0], levels[1]);
    end else $fatal(1, "rutlev_tb: unknown mode %s", mode);
    $display("rutlev_tb done");
    $finish;
  end

endmodule
