// -----------------------------------------------------------------------------
// charge_pump.sv   Pump charge per pulse from the fitted table
// -----------------------------------------------------------------------------

module charge_pump
  import limtank_params::*;
(
  input  logic       tick,
  input  logic       up,
  input  logic       dn,
  input  logic       en,
  input  logic [2:0] trim,
  input  real        vctrl,
  output real        charge,
  output real        current,
  output real        charge_time
);

  timeunit 1s;
  timeprecision 1fs;

  localparam int  SINK   = 0;
  localparam int  SOURCE = 1;
  localparam int  TRIMS  = 8;

  // The table holds each pulse's charge with the output held at its start level. A long pulse
  // (a search release or a slip) would then drive vctrl past a rail, so a half's charge at the
  // pulse's start and its current fall linearly to zero over the last KNEE volts before the rail
  // that it drives toward.
  localparam real KNEE = 0.2;

  int  widths, levels, gaps;
  real width_grid [];
  real level_grid [];
  real gap_grid   [];
  real charges    [];       // [half][trim][gap][level][width]
  real vdd;

  // Pulse state of each half
  bit  on         [2];
  bit  pulsed     [2];
  real start      [2];
  real reached    [2];
  real room       [2];
  real guard      [2];
  real curve      [];       // [half][width], at the pulse's level and gap

  // ===========================================================================
  // Table
  // ===========================================================================

  function automatic int points(string name);
    real count = value(name);
    if (count < 2 || count != $floor(count))
      $fatal(1, "%s must be a whole number of 2 or more, not %g", name, count);
    return int'(count);
  endfunction

  function automatic string half_name(int half);
    return half == SINK ? "sink" : "source";
  endfunction

  initial begin
    widths = points("pump_width_points");
    levels = points("pump_level_points");
    gaps   = points("pump_gap_points");
    width_grid = new[widths];
    level_grid = new[levels];
    gap_grid   = new[gaps];
    for (int k = 0; k < widths; k++) width_grid[k] = value($sformatf("pump_width_%0d", k));
    for (int l = 0; l < levels; l++) level_grid[l] = value($sformatf("pump_level_%0d", l));
    for (int g = 0; g < gaps; g++)   gap_grid[g]   = value($sformatf("pump_gap_%0d", g));
    if (width_grid[0] < 0.0) $fatal(1, "pump_width_0 is negative");
    if (gap_grid[0] <= 0.0)  $fatal(1, "pump_gap_0 must be positive");
    for (int k = 1; k < widths; k++)
      if (width_grid[k] <= width_grid[k - 1]) $fatal(1, "pump_width_%0d does not ascend", k);
    for (int l = 1; l < levels; l++)
      if (level_grid[l] <= level_grid[l - 1]) $fatal(1, "pump_level_%0d does not ascend", l);
    for (int g = 1; g < gaps; g++)
      if (gap_grid[g] <= gap_grid[g - 1]) $fatal(1, "pump_gap_%0d does not ascend", g);

    charges = new[2 * TRIMS * gaps * levels * widths];
    for (int h = 0; h < 2; h++)
      for (int t = 0; t < TRIMS; t++)
        for (int g = 0; g < gaps; g++)
          for (int l = 0; l < levels; l++)
            for (int k = 0; k < widths; k++)
              charges[index(h, t, g, l, k)] =
                value($sformatf("pump_charge_%s_%0d_%0d_%0d_%0d", half_name(h), t, g, l, k));

    vdd   = value("vdd");
    curve = new[2 * widths];
    for (int h = 0; h < 2; h++) begin
      on[h]      = 1'b0;
      pulsed[h]  = 1'b0;
      start[h]   = 0.0;
      reached[h] = 0.0;
      room[h]    = 0.0;
      guard[h]   = 0.0;
    end
    charge      = 0.0;
    current     = 0.0;
    charge_time = 0.0;
  end

  function automatic int index(int half, int trim_code, int gap, int level, int width);
    return (((half * TRIMS + trim_code) * gaps + gap) * levels + level) * widths + width;
  endfunction

  // Segment of a grid that holds x, the end segments taking what lies beyond
  function automatic int segment(input real grid [], real x);
    for (int k = 1; k < grid.size() - 1; k++)
      if (x < grid[k]) return k - 1;
    return grid.size() - 2;
  endfunction

  // Charge against width at one level and gap: linear in level and in the logarithm of the
  // gap, each clamped at the table's ends
  task automatic load_curve(int half, int trim_code, real volts, real gap);
    int  l = segment(level_grid, volts);
    int  g = segment(gap_grid, gap);
    real a = (volts - level_grid[l]) / (level_grid[l + 1] - level_grid[l]);
    real b = ($ln(gap) - $ln(gap_grid[g])) / ($ln(gap_grid[g + 1]) - $ln(gap_grid[g]));

    a = a < 0.0 ? 0.0 : a > 1.0 ? 1.0 : a;
    b = b < 0.0 ? 0.0 : b > 1.0 ? 1.0 : b;
    for (int k = 0; k < widths; k++)
      curve[half * widths + k] =
          (1.0 - b) * ((1.0 - a) * charges[index(half, trim_code, g, l, k)]
                       + a * charges[index(half, trim_code, g, l + 1, k)])
        + b * ((1.0 - a) * charges[index(half, trim_code, g + 1, l, k)]
               + a * charges[index(half, trim_code, g + 1, l + 1, k)]);
  endtask

  // Charge and its slope at a width, linear between width points and along the last segment
  // beyond the widest, where the current has settled
  function automatic real slope_at(int half, real width);
    int k = segment(width_grid, width);
    return (curve[half * widths + k + 1] - curve[half * widths + k]) / (width_grid[k + 1] - width_grid[k]);
  endfunction

  function automatic real charge_at(int half, real width);
    int k = segment(width_grid, width);
    return curve[half * widths + k] + slope_at(half, width) * (width - width_grid[k]);
  endfunction

  // ===========================================================================
  // Delivery
  // ===========================================================================

  function automatic real headroom(real volts);
    return volts >= KNEE ? 1.0 : volts <= 0.0 ? 0.0 : volts / KNEE;
  endfunction

  function automatic real sign(int half);
    return half == SINK ? -1.0 : 1.0;
  endfunction

  // During a pulse the delivered charge follows the table's charge against width, so by the
  // falling edge it is exactly the table's charge of that width and no correction is needed.
  // Every event brings the charge up to now along the table and sets the current to the slope
  // of the segment that the pulse is in. The filter reads the charge on the rising edge of the
  // step clock, and the pump steps on the falling edge, so its guard sees the newest vctrl.
  always @(posedge up or negedge up or posedge dn or negedge dn or posedge en or negedge en or negedge tick) begin
    automatic real now = $realtime;
    automatic bit  in [2];

    in[SINK]   = en && up;
    in[SOURCE] = en && dn;

    for (int h = 0; h < 2; h++)
      if (on[h]) begin
        charge     = charge + sign(h) * guard[h] * (charge_at(h, now - start[h]) - charge_at(h, reached[h]));
        reached[h] = now - start[h];
      end

    for (int h = 0; h < 2; h++) begin
      if (on[h] && !in[h]) on[h] = 1'b0;
      if (!on[h] && in[h]) begin
        // The gap runs from the half's previous rising edge, as in the fit. A half that has
        // never pulsed takes the longest gap, as after a long time off.
        load_curve(h, int'(trim), vctrl, pulsed[h] ? now - start[h] : gap_grid[gaps - 1]);
        on[h]      = 1'b1;
        pulsed[h]  = 1'b1;
        start[h]   = now;
        reached[h] = 0.0;
        room[h]    = h == SINK ? vctrl : vdd - vctrl;
        charge     = charge + sign(h) * headroom(room[h]) * curve[h * widths];
      end
    end

    current = 0.0;
    for (int h = 0; h < 2; h++)
      if (on[h]) begin
        automatic real left = headroom(h == SINK ? vctrl : vdd - vctrl);
        guard[h] = headroom(room[h]) > 0.0 ? (left < headroom(room[h]) ? left / headroom(room[h]) : 1.0) : 0.0;
        current  = current + sign(h) * guard[h] * slope_at(h, reached[h]);
      end
    charge_time = now;
  end

endmodule
