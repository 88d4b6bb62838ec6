// -----------------------------------------------------------------------------
// divider.sv   Feedback divide-by-32 and the fvco/64 count clock
// -----------------------------------------------------------------------------

module divider
  import limtank_params::*;
#(
  parameter real STEP = 50e-12
) (
  input  logic load,
  input  real  load_count,
  input  real  phase,
  input  real  frequency,
  input  logic stepped,
  output logic fb,
  output logic fb_count
);

  timeunit 1s;
  timeprecision 1fs;

  localparam real HALF = 16.0;     // oscillator cycles between fb edges

  real         delay;
  real         offset;
  longint      next_edge;          // count of the next fb edge, in half periods of fb
  int unsigned generation;

  initial begin
    delay  = value("divider_delay_s");
    offset = 0.0;
  end

  // Counter state at load
  always @(posedge load) begin
    generation++;
    offset    = load_count;
    next_edge = longint'($floor(offset / HALF)) + 1;
    fb        = (next_edge - 1) % 2 == 0;
    fb_count  = ((next_edge - 1) / 2) % 2 == 1;
  end

  // fb rises every 32 cycles and fb_count toggles with it, both divider_delay_s after the count
  always @(posedge stepped or negedge stepped)
    while (next_edge * HALF <= phase + offset + frequency * STEP) begin
      automatic real         at       = $realtime + (next_edge * HALF - phase - offset) / frequency + delay;
      automatic logic        rising   = next_edge % 2 == 0;
      automatic logic        count    = (next_edge / 2) % 2 == 1;
      automatic int unsigned mine     = generation;
      fork
        begin
          #(at - $realtime);
          if (mine == generation) begin
            fb = rising;
            if (rising) fb_count = count;
          end
        end
      join_none
      next_edge++;
    end

endmodule
