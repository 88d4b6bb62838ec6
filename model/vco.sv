// -----------------------------------------------------------------------------
// vco.sv   Oscillator frequency and accumulated phase
// -----------------------------------------------------------------------------

module vco
  import limtank_params::*;
#(
  parameter real STEP = 50e-12
) (
  input  logic       tick,
  input  logic       load,
  input  logic       load_running,
  input  logic       bias_en,
  input  logic       vco_en,
  input  logic [2:0] band,
  input  real        vctrl,
  input  real        shift,
  output real        phase,
  output real        frequency,
  output logic       stepped
);

  timeunit 1s;
  timeprecision 1fs;

  localparam real NEVER = 1.0e9;

  real start_delay;
  real enabled_at;

  initial begin
    start_delay = value("vco_start_s");
    enabled_at  = NEVER;
    stepped     = 1'b0;
  end

  // Start delay from vco_en
  always @(posedge load or posedge vco_en)
    if (load) enabled_at = load_running ? -start_delay : NEVER;
    else      enabled_at = $realtime;

  // One step: phase += f h, then f = F_band(vctrl) for the next
  always @(negedge tick or posedge load)
    if (load) begin
      phase     = 0.0;
      frequency = 0.0;
    end else begin
      phase     = phase + frequency * STEP;
      frequency = (bias_en && vco_en && $realtime >= enabled_at + start_delay) ? tuning(int'(band), vctrl) + shift : 0.0;
      stepped   = !stepped;
    end

endmodule
