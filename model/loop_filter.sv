// -----------------------------------------------------------------------------
// loop_filter.sv   R1 and C1 in series, C2 across, preset gate
// -----------------------------------------------------------------------------

module loop_filter
  import limtank_params::*;
#(
  parameter real STEP = 50e-12
) (
  input  logic tick,
  input  logic load,
  input  real  load_vctrl,
  input  real  load_c1,
  input  logic preset,
  input  real  charge,
  input  real  current,
  input  real  charge_time,
  input  real  vmid_source,
  input  real  vmid_ohm,
  output real  vctrl,
  output real  vc1,
  output real  area
);

  timeunit 1s;
  timeprecision 1fs;

  real r1;
  real c1;
  real c2_point [3];
  real taken;
  real vdd;

  localparam real C2_VCTRL [3] = '{0.45, 0.85, 1.25};

  initial begin
    r1          = value("filter_r1_ohm");
    vdd         = value("vdd");
    c1          = value("filter_c1_f");
    c2_point[0] = value("filter_c2_045_f");
    c2_point[1] = value("filter_c2_085_f");
    c2_point[2] = value("filter_c2_125_f");
    vctrl       = 0.0;
    vc1         = 0.0;
    area        = 0.0;
    taken       = 0.0;
  end

  // C2 on vctrl, linear between the measured points and held beyond them
  function automatic real c2_at(real volts);
    if (volts <= C2_VCTRL[0]) return c2_point[0];
    if (volts >= C2_VCTRL[2]) return c2_point[2];
    if (volts < C2_VCTRL[1])
      return c2_point[0] + (volts - C2_VCTRL[0]) / (C2_VCTRL[1] - C2_VCTRL[0]) * (c2_point[1] - c2_point[0]);
    return c2_point[1] + (volts - C2_VCTRL[1]) / (C2_VCTRL[2] - C2_VCTRL[1]) * (c2_point[2] - c2_point[1]);
  endfunction

  always @(posedge tick or posedge load)
    if (load) begin
      vctrl = load_vctrl;
      vc1   = load_c1;
      area  = 0.0;
      taken = charge + current * ($realtime - charge_time);
    end else begin
      automatic real delivered = charge + current * ($realtime - charge_time);
      automatic real c2        = c2_at(vctrl);
      automatic real previous  = vctrl;
      automatic real stored, spread;

      // Pump charge of the step onto C2, with its exact on-time
      vctrl = vctrl + (delivered - taken) / c2;
      taken = delivered;

      // The pump's drain junctions clamp out at the rails. The pump's table charge is read at
      // each pulse's start, so a step of a long pulse near a rail can carry it past.
      if (vctrl > vdd) vctrl = vdd;
      if (vctrl < 0.0) vctrl = 0.0;

      // Exchange through R1, exact over the step
      stored = c2 * vctrl + c1 * vc1;
      spread = (vctrl - vc1) * $exp(-STEP * (c1 + c2) / (r1 * c1 * c2));
      vctrl  = (stored + c1 * spread) / (c1 + c2);
      vc1    = (stored - c2 * spread) / (c1 + c2);

      // Preset gate ties C1's plate to vmid
      if (preset) vc1 = vc1 + (vmid_source - vc1) * (1.0 - $exp(-STEP / (vmid_ohm * c1)));

      area = area + 0.5 * (previous + vctrl) * STEP;
    end

endmodule
