// -----------------------------------------------------------------------------
// lock_window.sv   Phase error past the window at the PFD
// -----------------------------------------------------------------------------

module lock_window
  import limtank_params::*;
(
  input  logic load,
  input  logic ref_clk,
  input  logic fb,
  output logic outside
);

  timeunit 1s;
  timeprecision 1fs;

  localparam real LONG_AGO = -1.0;

  real  threshold;
  real  ref_rise, ref_fall, fb_rise, fb_fall;
  logic ref_leads, fb_leads;

  initial begin
    threshold = value("window_s");
    ref_rise  = LONG_AGO;
    ref_fall  = LONG_AGO;
    fb_rise   = LONG_AGO;
    fb_fall   = LONG_AGO;
  end

  // Level of a signal at an earlier moment, from its last rising and falling edges
  function automatic logic level_at(real rise, real fall, real moment);
    return (rise > fall) ^ (rise > moment) ^ (fall > moment);
  endfunction

  // Each flop is clocked by one input and samples the other delayed by window_s
  always @(posedge fb or posedge load)
    if (load) ref_leads <= 1'b0;
    else begin
      ref_leads <= level_at(ref_rise, ref_fall, $realtime - threshold);
      fb_rise    = $realtime;
    end

  always @(posedge ref_clk or posedge load)
    if (load) fb_leads <= 1'b0;
    else begin
      fb_leads <= level_at(fb_rise, fb_fall, $realtime - threshold);
      ref_rise  = $realtime;
    end

  always @(negedge fb)      fb_fall  = $realtime;
  always @(negedge ref_clk) ref_fall = $realtime;

  assign outside = ref_leads || fb_leads;

endmodule
