// -----------------------------------------------------------------------------
// ref_buffer.sv   Reference input buffer delay
// -----------------------------------------------------------------------------

module ref_buffer
  import limtank_params::*;
(
  input  logic ref_in,
  output logic ref_out
);

  timeunit 1s;
  timeprecision 1fs;

  real delay;

  initial begin
    delay   = value("ref_delay_s");
    ref_out = 1'b0;
  end

  always @(posedge ref_in or negedge ref_in) begin
    automatic logic level = ref_in;
    fork
      begin
        #(delay);
        ref_out = level;
      end
    join_none
  end

endmodule
