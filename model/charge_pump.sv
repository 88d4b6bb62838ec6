// -----------------------------------------------------------------------------
// charge_pump.sv   Trimmed pump current and delivered charge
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

  // The output devices leave saturation near the rails. The current falls linearly to zero
  // over the last KNEE volts, so a loop that runs out of range parks vctrl at a rail.
  localparam real KNEE = 0.3;

  // Each half's charge per cycle against icp times its extra pulse width, measured with the
  // output on the loop filter; it stands in for the source half's DC mismatch too
  real sink [8];
  real gain_sink [8];
  real gain_source [8];
  real vdd;

  function automatic real headroom(real volts);
    return volts >= KNEE ? 1.0 : volts <= 0.0 ? 0.0 : volts / KNEE;
  endfunction

  initial begin
    for (int t = 0; t < 8; t++) begin
      sink[t]        = value($sformatf("pump_icp_%0d", t));
      gain_sink[t]   = value($sformatf("pump_gain_sink_%0d", t));
      gain_source[t] = value($sformatf("pump_gain_source_%0d", t));
    end
    vdd         = value("vdd");
    charge      = 0.0;
    current     = 0.0;
    charge_time = 0.0;
  end

  // Charge up to now, then the new current (up sinks, dn sources). Every step also takes
  // the newest vctrl and trim.
  always @(posedge up or negedge up or posedge dn or negedge dn or posedge en or negedge en or posedge tick) begin
    charge      = charge + current * ($realtime - charge_time);
    charge_time = $realtime;
    current     = 0.0;
    if (en && dn) current = current + sink[trim] * gain_source[trim] * headroom(vdd - vctrl);
    if (en && up) current = current - sink[trim] * gain_sink[trim] * headroom(vctrl);
  end

endmodule
