// Duty loop of the clock converter as timed real-number blocks, for Icarus (iverilog -g2012)
`timescale 1s/1fs

// Parameters of one corner, read from the file that model/characterise.tcl writes.
// Tables hold the first column (input) and up to two value columns, interpolated linearly
// and held at both ends.
package dcc_params;
  localparam int OPEN = 0, SHIFT = 1, OTA = 2;
  localparam int MAX_ROWS = 1000;
  localparam real STEP = 5e-12;  // update step of the real-valued blocks
  localparam real PI = 3.141592653589793;
  localparam int STDERR = 32'h8000_0002;

  real vdd, fin, vfix, core_delay, outbuf_delay, output_edge, tau_a, ota_pole_hz, ota_slew;
  real gbw;
  real points[3][MAX_ROWS][3];
  int rows[3];

  // Icarus prints the message of $fatal on stdout, so we write our own on stderr first.
  task automatic fail(input string message);
    $fdisplay(STDERR, "dcc_model: %s", message);
    $fatal(1);
  endtask

  function automatic real segment_slope(input int t, input int column, input int i);
    return (points[t][i][column] - points[t][i-1][column]) / (points[t][i][0] - points[t][i-1][0]);
  endfunction

  // first row whose input lies above at: 0 below the table, rows[t] at or past its end
  function automatic int row_above(input int t, input real at);
    int low = 0, high = rows[t], middle;
    while (low < high) begin
      middle = (low + high) / 2;
      if (points[t][middle][0] > at)
        high = middle;
      else
        low = middle + 1;
    end
    return low;
  endfunction

  function automatic real lookup(input int t, input int column, input real at);
    int i = row_above(t, at);
    if (i == 0)
      return points[t][0][column];
    if (i == rows[t])
      return points[t][rows[t]-1][column];
    return points[t][i-1][column] + segment_slope(t, column, i) * (at - points[t][i-1][0]);
  endfunction

  // local slope of a column, zero where the table is held
  function automatic real slope(input int t, input int column, input real at);
    int i = row_above(t, at);
    return i == 0 || i == rows[t] ? 0.0 : segment_slope(t, column, i);
  endfunction

  function automatic bit ota_brackets(input int i, input real v);
    return i > 0 && i < rows[OTA] && points[OTA][i][1] != points[OTA][i-1][1]
           && (v - points[OTA][i-1][1]) * (v - points[OTA][i][1]) <= 0.0;
  endfunction

  // segment of the OTA table whose outputs bracket v, 0 if none
  function automatic int ota_segment(input real v);
    for (int i = 1; i < rows[OTA]; i++)
      if (ota_brackets(i, v))
        return i;
    return 0;
  endfunction

  // OTA gain where its output sits at v
  function automatic real ota_gain(input real v);
    int i = ota_segment(v);
    return i > 0 ? segment_slope(OTA, 1, i) : 0.0;
  endfunction

  // input that holds the OTA output at v, on segment i from ota_segment(v)
  function automatic real ota_input(input int i, input real v);
    return points[OTA][i-1][0] + (v - points[OTA][i-1][1]) / segment_slope(OTA, 1, i);
  endfunction

  task automatic read_params(input string path);
    string table_names[3] = '{"open", "shift", "ota"};
    string names[9] = '{"vdd_v", "fin_hz", "vfix_v", "core_delay_s", "outbuf_delay_s",
                        "edge_s", "tau_a_s", "ota_pole_hz", "ota_slew_v_per_s"};
    string line, key, first, second, third, fourth, text, rest;
    real scalar[9], value[4], number;
    bit seen[9];
    int fd, line_number, comment, count, index, t;

    fd = $fopen(path, "r");
    if (fd == 0)
      fail($sformatf("cannot open %s", path));

    while ($fgets(line, fd)) begin
      line_number++;
      comment = -1;
      for (int i = line.len() - 1; i >= 0; i--)
        if (line[i] == "#")
          comment = i;
      if (comment >= 0)
        line = line.substr(0, comment - 1);
      count = $sscanf(line, "%s %s %s %s %s", key, first, second, third, fourth);
      for (int i = 0; i < count - 1; i++) begin
        case (i)
          0: text = first;
          1: text = second;
          2: text = third;
          default: text = fourth;
        endcase
        if ($sscanf(text, "%g%s", number, rest) != 1)
          fail($sformatf("%s line %0d: '%s' is not a number", path, line_number, text));
        value[i] = number;
      end
      t = key == "open" ? OPEN : key == "shift" ? SHIFT : key == "ota" ? OTA : -1;
      index = -1;
      foreach (names[i])
        if (names[i] == key)
          index = i;

      // table row or single value
      if (count > 0 && t >= 0) begin
        if (count != (t == OTA ? 3 : 4))
          fail($sformatf("%s line %0d: %s takes %0d values", path, line_number, key,
                         t == OTA ? 2 : 3));
        if (rows[t] == MAX_ROWS)
          fail($sformatf("%s: more than %0d %s rows", path, MAX_ROWS, key));
        for (int c = 0; c < count - 1; c++)
          points[t][rows[t]][c] = value[c];
        rows[t]++;
      end else if (count > 0) begin
        if (index < 0)
          fail($sformatf("%s line %0d: unknown key '%s'", path, line_number, key));
        if (count != 2)
          fail($sformatf("%s line %0d: %s takes one value", path, line_number, key));
        if (seen[index])
          fail($sformatf("%s line %0d: %s given twice", path, line_number, key));
        seen[index] = 1;
        scalar[index] = value[0];
      end
    end
    $fclose(fd);

    // checks
    foreach (names[i]) begin
      if (!seen[i])
        fail($sformatf("%s: no %s", path, names[i]));
      if (scalar[i] <= 0.0)
        fail($sformatf("%s: %s must be positive", path, names[i]));
    end
    for (t = OPEN; t <= OTA; t++) begin
      if (rows[t] < 2)
        fail($sformatf("%s: the %s table needs two rows or more", path, table_names[t]));
      for (int i = 1; i < rows[t]; i++)
        if (points[t][i][0] <= points[t][i-1][0])
          fail($sformatf("%s: the %s table does not rise in its first column at %g", path,
                         table_names[t], points[t][i][0]));
    end
    vdd = scalar[0];
    fin = scalar[1];
    vfix = scalar[2];
    core_delay = scalar[3];
    outbuf_delay = scalar[4];
    output_edge = scalar[5];
    tau_a = scalar[6];
    ota_pole_hz = scalar[7];
    ota_slew = scalar[8];

    for (int i = 45; i <= 55; i += 5) begin
      index = -1;
      for (int r = 0; r < rows[OPEN]; r++)
        if (points[OPEN][r][0] == i)
          index = r;
      if (index < 0)
        fail($sformatf("%s: no open row at input duty %0d %%", path, i));
    end
    if (outbuf_delay < output_edge / 1.2)
      fail($sformatf("%s: outbuf_delay_s is shorter than half the output ramp", path));

    // The OTA's pole moves with its gain, so we hold its gain-bandwidth at the one taken at vfix.
    gbw = $abs(ota_gain(vfix)) * 2.0 * PI * ota_pole_hz;
    if (gbw == 0.0)
      fail($sformatf("%s: the ota table is flat or does not reach vfix_v", path));
  endtask
endpackage


// Buffer and converter: core phases op and on from the input clock, duty set by vctl.
// The input duty is measured over each input cycle; both edges of a phase then move by
// half of its duty change, so the mean delay stays core_delay.
module dcc_core_model (input logic inp, input real vctl, output logic op = 0,
                       output logic on = 0);
  import dcc_params::*;

  real rise = -1.0, fall = -1.0, period, din, duty_p, duty_n, advance_p, advance_n;
  bit running = 0;

  function automatic real clamp(input real advance);
    return $max(-core_delay, $min(core_delay, advance));
  endfunction

  always @(posedge inp) begin
    if (rise >= 0.0 && fall > rise) begin
      period = $realtime - rise;
      din = 100.0 * (fall - rise) / period;
      duty_p = lookup(OPEN, 1, din) + lookup(SHIFT, 1, vctl) - lookup(SHIFT, 1, vfix);
      duty_n = lookup(OPEN, 2, din) + lookup(SHIFT, 2, vctl) - lookup(SHIFT, 2, vfix);
      // A shift that would move an edge ahead of its cause is held at zero delay, so a
      // loop run past the table's reach reads a pinned duty instead of stopping.
      advance_p = clamp((duty_p - din) / 100.0 * period / 2.0);
      advance_n = clamp((duty_n - (100.0 - din)) / 100.0 * period / 2.0);
      op <= #(core_delay - advance_p) 1'b1;
      on <= #(core_delay + advance_n) 1'b0;
      running = 1;
    end
    rise = $realtime;
  end

  always @(negedge inp) begin
    fall = $realtime;
    if (running) begin
      op <= #(core_delay + advance_p) 1'b0;
      on <= #(core_delay - advance_n) 1'b1;
    end
  end
endmodule


// Output buffer: linear ramps between 0 and vdd, 20-80 % in edge_s, centred on the delayed edge
module dcc_outbuf_model (input logic tick, input logic phase, output real out);
  import dcc_params::*;

  logic delayed = 0;
  real start = 0.0, from = 0.0, ramp;

  always @(phase)
    delayed <= #(outbuf_delay - output_edge / 1.2) phase;

  always @(delayed) begin
    start = $realtime;
    from = out;
  end

  always @(posedge tick) begin
    ramp = vdd * ($realtime - start) * 0.6 / output_edge;
    out <= delayed ? $min(vdd, from + ramp) : $max(0.0, from - ramp);
  end
endmodule


// RC averager: exact first-order update over each step
module dcc_averager_model (input logic tick, input real in, output real out);
  import dcc_params::*;

  always @(posedge tick)
    out <= in + (out - in) * $exp(-STEP / tau_a);
endmodule


// Duty-error OTA: vctl moves toward the DC transfer's output for vp - vn at gbw times the
// input error, up to the slew rate. For small errors this is the pole gbw / gain at vctl.
// We drive by the input error rather than by (target - vctl) times that pole, because the
// latter shrinks to a small part of the OTA's current once the target sits on a rail.
module dcc_ota_model (input logic tick, input logic en, input real vp, input real vn,
                      output real vctl);
  import dcc_params::*;

  real target, rate, change;
  int segment = 0;

  always @(posedge tick)
    if (!en)
      vctl <= vfix;  // ideal tie: no switch resistance, vfix does not move
    else begin
      target = lookup(OTA, 1, vp - vn);
      if (!ota_brackets(segment, vctl))
        segment = ota_segment(vctl);
      rate = segment > 0 ? $min(ota_slew, $abs(gbw * (vp - vn - ota_input(segment, vctl))))
                         : ota_slew;
      change = $min(rate * STEP, $abs(target - vctl));
      vctl <= target > vctl ? vctl + change : vctl - change;
    end
endmodule


// Cycle duties of one output at vdd/2: settled duty over the window, start of the final
// run of cycles inside 48.5-51.5 % (-1 if the last cycle lies outside)
module dcc_duty_watch (input logic tick, input real v, input real settle_from,
                       input real window_from);
  import dcc_params::*;

  real last_time = 0.0, last_v = 0.0, level, crossing, duty;
  real rise = -1.0, fall = -1.0, high = 0.0, total = 0.0, above = 0.0, samples = 0.0;
  real settled_at = -1.0;

  always @(posedge tick) begin
    level = vdd / 2.0;
    if (last_v < level && v >= level) begin
      crossing = last_time + (level - last_v) * ($realtime - last_time) / (v - last_v);
      if (rise >= 0.0 && fall > rise) begin
        duty = 100.0 * (fall - rise) / (crossing - rise);
        if (rise >= settle_from) begin
          if (duty < 48.5 || duty > 51.5)
            settled_at = -1.0;
          else if (settled_at < 0.0)
            settled_at = rise;
        end
        if (rise >= window_from) begin
          high += fall - rise;
          total += crossing - rise;
        end
      end
      rise = crossing;
    end else if (last_v >= level && v < level)
      fall = last_time + (last_v - level) * ($realtime - last_time) / (last_v - v);

    if ($realtime >= window_from) begin
      above += v >= level;
      samples += 1.0;
    end
    last_time = $realtime;
    last_v = v;
  end

  // an output that stops switching reads its share of time above vdd/2
  function automatic real settled_duty();
    return total > 0.0 ? 100.0 * high / total : 100.0 * above / samples;
  endfunction
endmodule


// Record of a run in the columns of the transistor benches' wrdata files. A row is written
// where the input or an output changes slope, so straight segments between rows are exact.
module dcc_record (input logic tick, input real inp, input real inn, input real outp,
                   input real outn, input real vctl);
  import dcc_params::*;

  string path;
  int fd = 0;
  bit started = 0;
  real last_p, last_n, last_outp, last_outn;
  real slope_p, slope_n, slope_outp, slope_outn;
  real held_time = -1.0, held_p, held_n, held_outp, held_outn, held_vctl;

  function automatic bit bends(input real value, input real last, input real slope);
    return $abs(value - last - slope) > 1e-9;
  endfunction

  task automatic write_held;
    $fdisplay(fd, "%.9e %.9e %.9e %.9e %.9e %.9e %.9e", held_time, held_p, held_n, held_outp,
              held_outn, vdd, held_vctl);
  endtask

  initial
    if ($value$plusargs("record=%s", path)) begin
      fd = $fopen(path, "w");
      if (fd == 0)
        fail($sformatf("cannot write %s", path));
      $fdisplay(fd, "time inp inn outp outn vsup vctl");
    end

  always @(posedge tick)
    if (fd != 0) begin
      if (!started || bends(inp, last_p, slope_p) || bends(inn, last_n, slope_n)
          || bends(outp, last_outp, slope_outp) || bends(outn, last_outn, slope_outn))
        if (held_time >= 0.0)
          write_held();
      if (started) begin
        slope_p = inp - last_p;
        slope_n = inn - last_n;
        slope_outp = outp - last_outp;
        slope_outn = outn - last_outn;
      end
      last_p = inp;
      last_n = inn;
      last_outp = outp;
      last_outn = outn;
      held_time = $realtime;
      held_p = inp;
      held_n = inn;
      held_outp = outp;
      held_outn = outn;
      held_vctl = vctl;
      started = 1;
    end

  task automatic finish;
    if (fd != 0) begin
      write_held();
      $fclose(fd);
    end
  endtask
endmodule


// Bench of the model, as the transistor clock and step benches: en low until en_at, the
// input duty din until step_at, din_step until back_at, din again until stop. Prints the
// settled duties, the settle time, the settled vctl and the linear loop there.
module dcc_model;
  import dcc_params::*;

  localparam real WINDOW = 50e-9;

  logic tick = 0, inp = 0, en = 0, op, on;
  real din = 50.0, din_step = -1.0, duty;
  real first_edge = 1e-9, input_edge = 0.375e-9, low = 1.0, high = 1.4;
  real en_at = 100e-9, step_at = -1.0, back_at = -1.0, stop = 600e-9;
  real outp, outn, vp, vn, vctl, vctl_sum = 0.0, vctl_samples = 0.0;
  real cycle_start = -1.0, cycle_duty = 0.5, difference, in_p, in_n;
  real settle_from, window_from;

  dcc_core_model core (.inp, .vctl, .op, .on);
  dcc_outbuf_model buffer_p (.tick, .phase(op), .out(outp));
  dcc_outbuf_model buffer_n (.tick, .phase(on), .out(outn));
  dcc_averager_model average_p (.tick, .in(outp), .out(vp));
  dcc_averager_model average_n (.tick, .in(outn), .out(vn));
  dcc_ota_model ota (.tick, .en, .vp, .vn, .vctl);
  dcc_duty_watch watch_p (.tick, .v(outp), .settle_from, .window_from);
  dcc_duty_watch watch_n (.tick, .v(outn), .settle_from, .window_from);
  dcc_record record (.tick, .inp(in_p), .inn(in_n), .outp, .outn, .vctl);

  always #(STEP / 2.0) tick = ~tick;

  // input levels: straight edges of the given 10-90 % time stretched to the full swing,
  // as the benches' pulse sources draw them
  always @(posedge tick) begin
    difference = -1.0;
    if (cycle_start >= 0.0) begin
      if ($realtime < cycle_start + input_edge)
        difference = -1.0 + 2.0 * ($realtime - cycle_start) / input_edge;
      else if ($realtime < cycle_start + cycle_duty / fin)
        difference = 1.0;
      else if ($realtime < cycle_start + cycle_duty / fin + input_edge)
        difference = 1.0 - 2.0 * ($realtime - cycle_start - cycle_duty / fin) / input_edge;
    end
    in_p = (low + high) / 2.0 + difference * (high - low) / 2.0;
    in_n = (low + high) / 2.0 - difference * (high - low) / 2.0;
  end

  always @(posedge tick)
    if ($realtime >= stop - WINDOW) begin
      vctl_sum += vctl;
      vctl_samples += 1.0;
    end

  // a real-valued plusarg, refused unless it is a plain number
  task automatic plusarg(input string name, inout real value);
    string text, rest;
    if ($value$plusargs({name, "=%s"}, text) && $sscanf(text, "%g%s", value, rest) != 1)
      fail($sformatf("+%s=%s is not a number", name, text));
  endtask

  initial begin
    string path;
    if (!$value$plusargs("params=%s", path))
      fail("no parameter file: give +params=PATH");
    plusarg("din", din);
    din_step = din;
    plusarg("din_step", din_step);
    plusarg("first_edge", first_edge);
    plusarg("edge", input_edge);
    plusarg("low", low);
    plusarg("high", high);
    plusarg("en_at", en_at);
    plusarg("step_at", step_at);
    plusarg("back_at", back_at);
    plusarg("stop", stop);
    if ($min(din, din_step) <= 0.0 || $max(din, din_step) >= 100.0)
      fail("input duties must lie between 0 and 100 %");
    if (input_edge <= 0.0 || high <= low || en_at < 0.0 || stop <= en_at + WINDOW)
      fail("the input edge, levels, enable time or stop time do not make a run");
    read_params(path);
    settle_from = en_at;
    window_from = stop - WINDOW;

    // Each cycle starts with the input's rising edge, whose zero crossing lies half an
    // edge later. A cycle takes the step's duty when it starts inside the step.
    fork
      #(en_at) en = 1;
      begin
        #(first_edge);
        forever begin
          cycle_start = $realtime;
          duty = step_at >= 0.0 && cycle_start >= step_at
                 && (back_at < 0.0 || cycle_start < back_at) ? din_step : din;
          cycle_duty = duty / 100.0;
          #(input_edge / 2.0) inp = 1;
          #(cycle_duty / fin) inp = 0;
          #((1.0 - cycle_duty) / fin - input_edge / 2.0);
        end
      end
    join_none

    #(stop);
    record.finish();
    report();
    $finish(0);
  end

  function automatic real loop_gain(input real l0, input real pole, input real w);
    return l0 / $sqrt((1.0 + (w * tau_a) ** 2) * (1.0 + (w / pole) ** 2));
  endfunction

  task automatic report;
    real settle, vctl_settled, kd, a0, pole, l0, low_w, high_w, wc, pm;
    int sign;

    // closed loop
    settle = watch_p.settled_at < 0.0 || watch_n.settled_at < 0.0 ? -1.0
             : ($max(watch_p.settled_at, watch_n.settled_at) - en_at) * 1e9;
    vctl_settled = vctl_sum / vctl_samples;
    $display("duty_p_pct = %.6g", watch_p.settled_duty());
    $display("duty_n_pct = %.6g", watch_n.settled_duty());
    $display("settle_ns = %.6g", settle);
    $display("vctl_v = %.6g", vctl_settled);

    // linear loop at the settled vctl
    kd = slope(SHIFT, 1, vctl_settled) / 100.0;
    a0 = ota_gain(vctl_settled);
    pole = gbw / $abs(a0);
    l0 = 2.0 * vdd * $abs(kd) * $abs(a0);
    sign = kd * a0 < 0.0 ? -1 : kd * a0 > 0.0 ? 1 : 0;
    wc = 0.0;
    pm = -180.0;
    if (l0 > 1.0) begin
      // |L| falls with w and is at most l0 / (w tau_a)
      low_w = 0.0;
      high_w = l0 / tau_a;
      repeat (200) begin
        wc = (low_w + high_w) / 2.0;
        if (loop_gain(l0, pole, wc) > 1.0)
          low_w = wc;
        else
          high_w = wc;
      end
      pm = 180.0 - ($atan(wc * tau_a) + $atan(wc / pole) + wc / fin / 2.0) * 180.0 / PI;
    end
    // A positive loop has no margin: its phase at crossover already lies 180 degrees past
    // the negative loop's, so it prints the margin less 180. A loop without gain above one
    // cannot hold the duty and prints -180.
    if (sign >= 0 && l0 > 1.0)
      pm -= 180.0;
    $display("loop_sign = %0d", sign);
    $display("kd_per_v = %.6g", kd);
    $display("a0 = %.6g", a0);
    $display("pole_hz = %.6g", pole / (2.0 * PI));
    $display("l0 = %.6g", l0);
    $display("fc_hz = %.6g", wc / (2.0 * PI));
    $display("pm_deg = %.6g", pm);
  endtask
endmodule
