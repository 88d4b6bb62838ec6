// -----------------------------------------------------------------------------
// pfd.sv   Tri-state phase-frequency detector
// -----------------------------------------------------------------------------

module pfd
  import limtank_params::*;
(
  input  logic ref_clk,
  input  logic fb,
  input  logic en,
  output logic up,
  output logic dn,
  output real  error
);

  timeunit 1s;
  timeprecision 1fs;

  real  reset_delay;
  real  ref_time, fb_time;
  logic enabled;
  logic reset_loop;
  logic clear;
  logic both;

  initial begin
    reset_delay = value("pfd_reset_s");
    enabled     = 1'b0;
    reset_loop  = 1'b0;
    up          = 1'b0;
    dn          = 1'b0;
    error       = 0.0;
  end

  // Enable retimed on ref's falling edge and cleared at once, so the first compared
  // edges after a release lie within half a reference period of each other
  always @(negedge ref_clk or negedge en)
    if (!en) enabled <= 1'b0;
    else     enabled <= 1'b1;

  assign clear = reset_loop || !enabled;

  // Flip-flops with asynchronous clear
  always @(posedge ref_clk or posedge clear)
    if (clear) up <= 1'b0;
    else begin
      up       <= 1'b1;
      ref_time  = $realtime;
    end

  always @(posedge fb or posedge clear)
    if (clear) dn <= 1'b0;
    else begin
      dn      <= 1'b1;
      fb_time  = $realtime;
    end

  // Reset loop, both halves on for pfd_reset_s, and the error of the pair (positive: fb lags)
  assign both = up && dn;

  always @(posedge both or negedge both) begin
    automatic logic level = both;
    if (both) error = fb_time - ref_time;
    fork
      begin
        #(reset_delay);
        reset_loop = level;
      end
    join_none
  end

endmodule
