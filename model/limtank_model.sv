// -----------------------------------------------------------------------------
// limtank_model.sv   Real-number PLL around the pll_ctrl logic
// -----------------------------------------------------------------------------

module limtank_model
  import limtank_params::*;
#(
  parameter real STEP = 50e-12
) (
  // Pins
  input  logic       ref_in,
  input  logic       rst_n,
  input  logic       spi_sclk,
  input  logic       spi_csn,
  input  logic       spi_mosi,
  output logic       spi_miso,
  output logic       lock,
  output logic       cal_fail,

  // Logic bypassed by the testbench
  input  logic       bypass,
  input  logic       manual_bias_en,
  input  logic       manual_fast,
  input  logic       manual_vco_en,
  input  logic       manual_cp_en,
  input  logic       manual_preset,
  input  logic [2:0] manual_band,
  input  logic [2:0] manual_trim,

  // State set by the testbench
  input  logic       load,
  input  logic       load_filter,
  input  logic       load_running,
  input  real        load_vctrl,
  input  real        load_c1,
  input  real        load_count,
  input  real        shift,

  // Inner nodes
  output logic       bias_en,
  output logic       fast,
  output logic       vco_en,
  output logic       cp_en,
  output logic       preset,
  output logic [2:0] band,
  output logic [2:0] trim,
  output logic       clk,
  output logic       ref_clk,
  output logic       fb,
  output logic       fb_count,
  output logic       outside,
  output real        vctrl,
  output real        vc1,
  output real        vctrl_area,
  output real        frequency
);

  timeunit 1s;
  timeprecision 1fs;

  logic       tick;
  logic       up, dn;
  real        phase;
  logic       stepped;
  real        charge, current, charge_time;
  real        vmid_source, vmid_ohm;
  real        phase_error;
  real        threshold;
  real        vdd;

  logic       ctrl_bias_en, ctrl_fast, ctrl_vco_en, ctrl_cp_en, ctrl_preset;
  logic [2:0] ctrl_band, ctrl_trim;

  // ===========================================================================
  // Solver step and logic clock
  // ===========================================================================

  initial begin
    vdd       = value("vdd");
    threshold = value("window_s");
    tick      = 1'b0;
    forever begin
      #(STEP / 2.0) tick = 1'b1;
      #(STEP / 2.0) tick = 1'b0;
    end
  end

  // TSPC divide-by-2 of the buffered reference
  initial clk = 1'b0;
  always @(posedge ref_clk) clk <= !clk;

  // ===========================================================================
  // Logic
  // ===========================================================================

  pll_ctrl control (
    .clk      (clk),
    .rst_n    (rst_n),
    .fb_count (fb_count),
    .outside  (outside),
    .spi_sclk (spi_sclk),
    .spi_csn  (spi_csn),
    .spi_mosi (spi_mosi),
    .spi_miso (spi_miso),
    .bias_en  (ctrl_bias_en),
    .fast     (ctrl_fast),
    .vco_en   (ctrl_vco_en),
    .cp_en    (ctrl_cp_en),
    .preset   (ctrl_preset),
    .band     (ctrl_band),
    .trim     (ctrl_trim),
    .lock     (lock),
    .cal_fail (cal_fail)
  );

  assign bias_en = bypass ? manual_bias_en : ctrl_bias_en;
  assign fast    = bypass ? manual_fast    : ctrl_fast;
  assign vco_en  = bypass ? manual_vco_en  : ctrl_vco_en;
  assign cp_en   = bypass ? manual_cp_en   : ctrl_cp_en;
  assign preset  = bypass ? manual_preset  : ctrl_preset;
  assign band    = bypass ? manual_band    : ctrl_band;
  assign trim    = bypass ? manual_trim    : ctrl_trim;

  // ===========================================================================
  // Analog blocks
  // ===========================================================================

  ref_buffer buffer (
    .ref_in  (ref_in),
    .ref_out (ref_clk)
  );

  vco_bias bias (
    .bias_en     (bias_en),
    .fast        (fast),
    .vmid_source (vmid_source),
    .vmid_ohm    (vmid_ohm)
  );

  vco #(.STEP(STEP)) oscillator (
    .tick         (tick),
    .load         (load),
    .load_running (load_running),
    .bias_en      (bias_en),
    .vco_en       (vco_en),
    .band         (band),
    .vctrl        (vctrl),
    .shift        (shift),
    .phase        (phase),
    .frequency    (frequency),
    .stepped      (stepped)
  );

  divider #(.STEP(STEP)) feedback (
    .load       (load),
    .load_count (load_count),
    .phase      (phase),
    .frequency  (frequency),
    .stepped    (stepped),
    .fb         (fb),
    .fb_count   (fb_count)
  );

  pfd detector (
    .ref_clk  (ref_clk),
    .fb       (fb),
    .en       (cp_en),
    .up       (up),
    .dn       (dn),
    .error    (phase_error)
  );

  charge_pump pump (
    .tick        (tick),
    .up          (up),
    .dn          (dn),
    .en          (cp_en),
    .trim        (trim),
    .vctrl       (vctrl),
    .charge      (charge),
    .current     (current),
    .charge_time (charge_time)
  );

  loop_filter #(.STEP(STEP)) filter (
    .tick        (tick),
    .load        (load || load_filter),
    .load_vctrl  (load_vctrl),
    .load_c1     (load_c1),
    .preset      (preset),
    .charge      (charge),
    .current     (current),
    .charge_time (charge_time),
    .vmid_source (vmid_source),
    .vmid_ohm    (vmid_ohm),
    .vctrl       (vctrl),
    .vc1         (vc1),
    .area        (vctrl_area)
  );

  lock_window window (
    .load    (load),
    .ref_clk (ref_clk),
    .fb      (fb),
    .outside (outside)
  );

  // ===========================================================================
  // Assertions
  // ===========================================================================

  localparam int  LOCK_DROP    = 4;       // samples past the window that drop lock
  localparam int  LOCK_LATENCY = 3;       // two synchroniser flops and the lock register
  localparam real RAIL_MARGIN  = 1e-6;

  int error_run;

  task automatic fail(string what);
    automatic real now = $realtime;
    $display("ASSERT %s at %.4f us", what, now * 1.0e6);
    $fatal(1, "%s", what);
  endtask

  // A rail load leaves vctrl a rounding error past vdd, so the check allows 1 uV
  always @(posedge tick)
    if (vctrl < -RAIL_MARGIN || vctrl > vdd + RAIL_MARGIN || vc1 < -RAIL_MARGIN || vc1 > vdd + RAIL_MARGIN)
      fail($sformatf("vctrl %.4f V or C1 %.4f V outside the rails", vctrl, vc1));

  always @(posedge clk)
    if (rst_n && $isunknown({band, trim}))
      fail($sformatf("band %b or trim %b unknown", band, trim));

  // Phase error from the PFD's own edge times, apart from the lock window block
  always @(posedge clk or negedge rst_n)
    if (!rst_n) error_run <= 0;
    else begin
      error_run <= phase_error >= threshold || phase_error <= -threshold ? error_run + 1 : 0;
      if (lock && error_run > LOCK_DROP + LOCK_LATENCY)
        fail($sformatf("lock held through %0d samples of phase error past the window", error_run));
    end

endmodule
