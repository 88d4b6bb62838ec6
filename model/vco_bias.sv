// -----------------------------------------------------------------------------
// vco_bias.sv   vmid reference with fast and slow settling
// -----------------------------------------------------------------------------

module vco_bias
  import limtank_params::*;
(
  input  logic bias_en,
  input  logic fast,
  output real  vmid_source,
  output real  vmid_ohm
);

  timeunit 1s;
  timeprecision 1fs;

  real vmid;
  real tau_fast;
  real tau_slow;
  real load_farad;

  // The time constants were measured with C1 and C2 hung on vmid through the preset gate,
  // so the source resistance is tau / (C1 + C2) and the filter itself is the load.
  initial begin
    vmid       = value("vmid_v");
    tau_fast   = value("bias_tau_fast_s");
    tau_slow   = value("bias_tau_slow_s");
    load_farad = value("filter_c1_f") + value("filter_c2_085_f");
  end

  always_comb begin
    vmid_source = bias_en ? vmid : 0.0;
    vmid_ohm    = (fast ? tau_fast : tau_slow) / load_farad;
  end

endmodule
