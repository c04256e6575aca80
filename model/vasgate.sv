// ------------------------------------------------------------------
// vasgate.sv  real-number model of the read-out channel
// ------------------------------------------------------------------

module vasgate (
  input  real  vdda,          // V
  input  logic clk,
  input  logic rst_n,
  input  logic req,
  input  logic cont,
  input  real  ids,           // A drawn by the sensing array
  input  real  idr,           // A drawn by the reference array
  output real  vout,          // V
  output logic valid
);

  timeunit 1ns;
  timeprecision 1ps;

  logic en, reset, sample, sample_n;

  vasgate_seq seq (
    .clk      (clk),
    .rst_n    (rst_n),
    .req      (req),
    .cont     (cont),
    .en       (en),
    .reset    (reset),
    .sample   (sample),
    .sample_n (sample_n),
    .valid    (valid)
  );

  // ------------------------------------------------------------------
  // Parameters
  // ------------------------------------------------------------------

  // The file named by +vasgate_params= holds one "name = number" line for
  // every name below, in the units of the name. Blank lines and lines
  // starting with # are skipped. Anything else stops the simulation.
  localparam int COUNT = 29;

  string names [COUNT] = '{
    "vcm_ratio",            // VCM against VDDA, V/V
    "vcm_offset_mv",        // VCM at VDDA = 0
    "mirror_error_pct",     // mirror output against Ir
    "cint_pf",              // effective Cint
    "leak_na",              // current into Cint at zero difference current
    "cint_limit_ua",        // greatest current the integrator takes into Cint
    "cint_knee_ua",         // width of the bend up to that limit
    "sum_shift_mv",         // SUM less VCM in integration, at zero current
    "sum_kohm",             // its slope against the difference current
    "sum_cubic_mv_per_ua3", // its cubic term
    "sum_range_ua",         // largest current of the cubic fit
    "sum_over_kohm",        // slope of the SUM shift beyond that current
    "open_mv",              // Cint voltage as the reset opens, at zero current
    "open_kohm",            // its slope against the difference current
    "reset_mv",             // integrator output less VCM in reset
    "reset_kohm",           // its slope against the difference current
    "integ_headroom_mv",    // integrator ceiling below VDDA
    "integ_floor_mv",       // integrator floor
    "integ_knee_mv",        // width of the integrator's soft ceiling
    "sh_pedestal_mv",       // held output less VCM for a sample at VCM
    "sh_gain",              // held output against sample, V/V
    "sh_curvature_per_v",   // second-order term of the same
    "vout_headroom_mv",     // buffer ceiling below VDDA
    "vout_floor_mv",        // buffer floor
    "vout_knee_mv",         // width of the buffer's soft ceiling
    "wake_reference_us",    // time after EN at which the wake current is given
    "wake_zero_pa",         // wake error current then, zero difference current
    "wake_gain_ppm",        // its share of the difference current
    "wake_tau_us"           // its time constant
  };

  real  value [COUNT];
  bit   seen  [COUNT];
  bit   loaded = 1'b0;

  // in SI units, for the equations
  real vcm_ratio, vcm_offset, mirror_error, cint, leak, cint_limit, cint_knee;
  real sum_shift, sum_r, sum_cubic, sum_range, sum_over_r, open_level, open_r, reset_level, reset_r;
  real integ_headroom, integ_floor, integ_knee;
  real sh_pedestal, sh_gain, sh_curvature, vout_headroom, vout_floor, vout_knee;
  real wake_reference, wake_zero, wake_gain, wake_tau;

  function automatic int index_of(input string name);
    index_of = -1;
    for (int i = 0; i < COUNT; i++)
      if (names[i] == name) index_of = i;
  endfunction

  task automatic load_parameters();
    string path, line, name, extra;
    real   number;
    int    file, count, index, line_number;

    if (!$value$plusargs("vasgate_params=%s", path))
      $fatal(1, "vasgate: no parameter file, give +vasgate_params=FILE");
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "vasgate: cannot open parameter file %s", path);

    line_number = 0;
    while ($fgets(line, file) > 0) begin
      line_number++;
      count = $sscanf(line, "%s = %f %s", name, number, extra);
      if (count <= 0 || name.substr(0, 0) == "#")
        continue;
      if (count != 2)
        $fatal(1, "vasgate: %s line %0d is not 'name = number': %s", path, line_number, line);
      index = index_of(name);
      if (index < 0)
        $fatal(1, "vasgate: %s line %0d names no parameter: %s", path, line_number, name);
      if (seen[index])
        $fatal(1, "vasgate: %s line %0d repeats %s", path, line_number, name);
      value[index] = number;
      seen[index]  = 1'b1;
    end
    $fclose(file);

    for (int i = 0; i < COUNT; i++)
      if (!seen[i])
        $fatal(1, "vasgate: %s has no value for %s", path, names[i]);
    if (value[index_of("cint_pf")] <= 0.0 || value[index_of("wake_tau_us")] <= 0.0)
      $fatal(1, "vasgate: %s gives cint_pf and wake_tau_us that are not positive", path);
    if (value[index_of("cint_knee_ua")] < 0.0 || value[index_of("cint_knee_ua")] > value[index_of("cint_limit_ua")])
      $fatal(1, "vasgate: %s gives a cint_knee_ua that is negative or above cint_limit_ua", path);
    if (value[index_of("sum_range_ua")] <= 0.0)
      $fatal(1, "vasgate: %s gives a sum_range_ua that is not positive", path);
    if (value[index_of("integ_knee_mv")] < 0.0 || value[index_of("vout_knee_mv")] < 0.0)
      $fatal(1, "vasgate: %s gives a negative integ_knee_mv or vout_knee_mv", path);

    vcm_ratio      = value[index_of("vcm_ratio")];
    vcm_offset     = value[index_of("vcm_offset_mv")] * 1e-3;
    mirror_error   = value[index_of("mirror_error_pct")] * 1e-2;
    cint           = value[index_of("cint_pf")] * 1e-12;
    leak           = value[index_of("leak_na")] * 1e-9;
    cint_limit     = value[index_of("cint_limit_ua")] * 1e-6;
    cint_knee      = value[index_of("cint_knee_ua")] * 1e-6;
    sum_shift      = value[index_of("sum_shift_mv")] * 1e-3;
    sum_r          = value[index_of("sum_kohm")] * 1e3;
    sum_cubic      = value[index_of("sum_cubic_mv_per_ua3")] * 1e-3 / 1e-18;
    sum_range      = value[index_of("sum_range_ua")] * 1e-6;
    sum_over_r     = value[index_of("sum_over_kohm")] * 1e3;
    open_level     = value[index_of("open_mv")] * 1e-3;
    open_r         = value[index_of("open_kohm")] * 1e3;
    reset_level    = value[index_of("reset_mv")] * 1e-3;
    reset_r        = value[index_of("reset_kohm")] * 1e3;
    integ_headroom = value[index_of("integ_headroom_mv")] * 1e-3;
    integ_floor    = value[index_of("integ_floor_mv")] * 1e-3;
    integ_knee     = value[index_of("integ_knee_mv")] * 1e-3;
    sh_pedestal    = value[index_of("sh_pedestal_mv")] * 1e-3;
    sh_gain        = value[index_of("sh_gain")];
    sh_curvature   = value[index_of("sh_curvature_per_v")];
    vout_headroom  = value[index_of("vout_headroom_mv")] * 1e-3;
    vout_floor     = value[index_of("vout_floor_mv")] * 1e-3;
    vout_knee      = value[index_of("vout_knee_mv")] * 1e-3;
    wake_reference = value[index_of("wake_reference_us")] * 1e-6;
    wake_zero      = value[index_of("wake_zero_pa")] * 1e-12;
    wake_gain      = value[index_of("wake_gain_ppm")] * 1e-6;
    wake_tau       = value[index_of("wake_tau_us")] * 1e-6;
    loaded = 1'b1;
  endtask

  initial load_parameters();

  // ------------------------------------------------------------------
  // Channel equations
  // ------------------------------------------------------------------

  real vcm;           // V, 0 in sleep, since the divider is open
  real difference;    // A leaving SUM into Cint
  real charge;        // C on Cint since the reset opened
  real cint_open;     // V on Cint as the reset opened
  real integ;         // V, integrator output
  real hold = 0.0;    // V, hold node
  real time_last = 0.0;
  real time_en = 0.0;
  bit  integrating = 1'b0;

  // An output stage loses gain as it nears its ceiling, so the ceiling is
  // soft: the output is the smooth minimum of v and the ceiling,
  // high - width ln(1 + exp((high - v) / width)), which follows v within
  // width exp(-(high - v) / width) well below the ceiling and reaches it
  // from below well above. A width of 0 gives a hard ceiling.
  function automatic real clip(input real v, input real low, input real high,
                               input real width);
    real x, limited;
    if (width <= 0.0)
      limited = v > high ? high : v;
    else begin
      x = (high - v) / width;
      limited = x > 40.0 ? v : high - width * $ln(1.0 + $exp(x));
    end
    return limited < low ? low : limited;
  endfunction

  // SUM sits below VCM while the integrator amplifier delivers the
  // difference current, by about difference / gm. Beyond the currents of
  // the cubic fit, past the top of the pressure range, the amplifier's own
  // output current runs out and its over-range boost takes over; SUM then
  // falls along a straight line of its own slope from the edge of the fit.
  // Below the range the cubic holds, as fitted.
  function automatic real sum_offset(input real current);
    real fitted;
    fitted = current > sum_range ? sum_range : current;
    return sum_shift + sum_r * fitted + sum_cubic * fitted ** 3 + sum_over_r * (current - fitted);
  endfunction

  // Past the range the integrator amplifier and its over-range catcher run
  // out of output current, SUM is dragged down and the sensing cascode
  // leaves saturation, so Cint takes less than the difference current.
  // Up to limit - knee it takes all of it; above, the current bends along
  // an exponential with slope 1 at the bend towards the limit.
  function automatic real delivered(input real current);
    if (cint_knee <= 0.0)
      return current > cint_limit ? cint_limit : current;
    if (current <= cint_limit - cint_knee)
      return current;
    return cint_limit - cint_knee * $exp(-(current - cint_limit + cint_knee) / cint_knee);
  endfunction

  // Charge of the wake error current from t1 to t2. The current decays
  // with the time since EN rose and is given at wake_reference.
  function automatic real wake_charge(input real current, input real t1, input real t2);
    real start, stop;
    start = t1 - time_en - wake_reference;
    stop  = t2 - time_en - wake_reference;
    return (wake_zero + wake_gain * current) * wake_tau *
           ($exp(-start / wake_tau) - $exp(-stop / wake_tau));
  endfunction

  // Brings the channel up to the present time. The charge is integrated
  // with the difference current of the previous call, so every call must
  // come before a new input value is used.
  task automatic update();
    real now;
    if (!loaded) return;
    now = $realtime * 1e-9;

    if (integrating)
      charge += (delivered(difference) + leak) * (now - time_last)
              + wake_charge(difference, time_last, now);
    time_last = now;

    difference = ids - idr * (1.0 + mirror_error);
    vcm = en === 1'b1 ? vcm_ratio * vdda + vcm_offset : 0.0;

    // an unknown EN or RESET counts as asleep or in reset
    if (en !== 1'b1)
      integ = 0.0;
    else if (reset !== 1'b0)
      integ = vcm + reset_level + reset_r * difference;
    else
      integ = clip(vcm + sum_offset(difference) + cint_open + charge / cint,
                   integ_floor, vdda - integ_headroom, integ_knee);

    if (sample === 1'b1)
      hold = integ;

    // In sleep the buffer is off and its output clamp pulls VOUT to VSS.
    // The hold node floats, and the buffer shows it again after a wake
    // until the sample switch closes.
    vout = en === 1'b1 ? clip(hold, vout_floor, vdda - vout_headroom, vout_knee) : 0.0;
  endtask

  // ------------------------------------------------------------------
  // Events
  // ------------------------------------------------------------------

  always @(posedge en) begin
    update();
    time_en = time_last;
  end

  // reset opens: integration starts from the level left on Cint
  always @(negedge reset) begin
    update();
    if (en === 1'b1) begin
      integrating = 1'b1;
      charge      = 0.0;
      cint_open   = open_level + open_r * difference;
    end
  end

  always @(posedge reset or negedge en) begin
    update();
    integrating = 1'b0;
    charge      = 0.0;
  end

  // sample switch opens: the pedestal and the gain of the hold land here
  always @(negedge sample) begin
    real sampled;
    update();
    if (en === 1'b1) begin
      sampled = integ - vcm;
      hold = vcm + sh_pedestal + sh_gain * sampled + sh_curvature * sampled ** 2;
      vout = clip(hold, vout_floor, vdda - vout_headroom, vout_knee);
    end
  end

  always @(ids or idr or vdda or posedge sample) update();

  // VOUT follows the integrator ramp in steps of 10 ns
  always #10 update();

endmodule
